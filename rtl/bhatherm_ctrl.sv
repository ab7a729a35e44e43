`timescale 1ns / 1ps

module bhatherm_ctrl (
    input  logic        ckc,
    input  logic        rst_n,
    input  logic        en,
    input  logic        d,
    input  logic [7:0]  trim,
    output logic        pre,
    output logic        run,
    output logic        int_rst,
    output logic        bs,
    output logic [7:0]  sel,
    output logic        pd,
    output logic [11:0] dout,
    output logic        valid
);

    localparam int WARM_CLOCKS = 20;
    localparam int CONV_CLOCKS = 4096;

    typedef enum logic {WARM, CONV} mode_t;

    mode_t       mode;
    logic        started;
    logic        precharge;
    logic [11:0] clock_index;
    logic [3:0]  decade;
    logic [11:0] ones;
    logic [2:0]  p;
    logic [2:0]  q;

    // rst_n and en act at once through started, and only started is released by ckc.
    // The other flops leave reset a clock-to-q after that edge, a whole period ahead of
    // their first active edge, so an en that rises close to a ckc edge cannot split them.
    // Their reset state is the first warm-up cycle, which the outputs show once started.
    logic enabled;
    assign enabled = rst_n && en;

    always_ff @(posedge ckc or negedge enabled) begin
        if (!enabled)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    assign pd  = !started;
    assign pre = precharge && started;

    // cycle that is ending at this edge
    logic last_warm, last_conv, packet_one;
    assign last_warm  = (mode == WARM) && (clock_index == WARM_CLOCKS - 1);
    assign last_conv  = (mode == CONV) && (clock_index == CONV_CLOCKS - 1);
    assign packet_one = run && bs;

    // pointers after the ended cycle
    logic [2:0] p_next, q_next;
    assign p_next = (run && !bs) ? p + 3'd1 : p;
    assign q_next = precharge ? q + 3'd1 : q;

    // ones-count with the ended cycle, plus trim, saturated
    logic [11:0]       ones_final;
    logic signed [13:0] trimmed;
    assign ones_final = ones + {11'd0, packet_one};
    assign trimmed    = $signed({2'b00, ones_final}) + $signed({{6{trim[7]}}, trim});

    always_ff @(posedge ckc or negedge started) begin
        if (!started) begin
            mode        <= WARM;
            clock_index <= '0;
            decade      <= '0;
            ones        <= '0;
            p           <= '0;
            q           <= '0;
            bs          <= 1'b0;
            precharge   <= 1'b1;
            run         <= 1'b0;
            int_rst     <= 1'b1;
            sel         <= 8'b0000_0001;
            dout        <= '0;
            valid       <= 1'b0;
        end else begin
            bs    <= d;
            valid <= 1'b0;

            // pointers and count from the ended cycle
            p <= p_next;
            q <= q_next;
            if (run)
                ones <= ones_final;

            // next cycle
            if (last_warm || last_conv) begin
                mode <= CONV;
                ones <= '0;
                if (last_conv) begin
                    valid <= 1'b1;
                    if (trimmed < 0)
                        dout <= '0;
                    else if (trimmed > 14'sd4095)
                        dout <= 12'd4095;
                    else
                        dout <= trimmed[11:0];
                end
                clock_index <= '0;
                decade      <= '0;
                precharge   <= 1'b1;
                run         <= 1'b0;
                int_rst     <= 1'b1;
                sel         <= 8'b1 << q_next;
            end else begin
                clock_index <= clock_index + 12'd1;
                if (mode == WARM) begin
                    precharge <= 1'b1;
                    run       <= 1'b0;
                    int_rst   <= 1'b1;
                    sel       <= 8'b1 << q_next;
                end else begin
                    decade  <= (decade == 4'd9) ? 4'd0 : decade + 4'd1;
                    int_rst <= 1'b0;
                    if (decade == 4'd9) begin
                        precharge <= 1'b1;
                        run       <= 1'b0;
                        sel       <= 8'b1 << q_next;
                    end else begin
                        precharge <= 1'b0;
                        run       <= 1'b1;
                        sel       <= 8'b1 << p_next;
                    end
                end
            end
        end
    end

endmodule
