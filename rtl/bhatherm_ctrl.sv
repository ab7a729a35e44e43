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

    typedef enum logic [1:0] {IDLE, WARM, CONV} mode_t;

    mode_t       mode;
    logic [11:0] clock_index;
    logic [3:0]  decade;
    logic [11:0] ones;
    logic [2:0]  p;
    logic [2:0]  q;

    // cycle that is ending at this edge
    logic last_warm, last_conv, packet_one;
    assign last_warm  = (mode == WARM) && (clock_index == WARM_CLOCKS - 1);
    assign last_conv  = (mode == CONV) && (clock_index == CONV_CLOCKS - 1);
    assign packet_one = run && bs;

    // pointers after the ended cycle
    logic [2:0] p_next, q_next;
    assign p_next = (run && !bs) ? p + 3'd1 : p;
    assign q_next = pre ? q + 3'd1 : q;

    // ones-count with the ended cycle, plus trim, saturated
    logic [11:0]       ones_final;
    logic signed [13:0] trimmed;
    assign ones_final = ones + {11'd0, packet_one};
    assign trimmed    = $signed({2'b00, ones_final}) + $signed({{6{trim[7]}}, trim});

    always_ff @(posedge ckc or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= IDLE;
            clock_index <= '0;
            decade      <= '0;
            ones        <= '0;
            p           <= '0;
            q           <= '0;
            bs          <= 1'b0;
            pre         <= 1'b0;
            run         <= 1'b0;
            int_rst     <= 1'b1;
            sel         <= 8'b0000_0001;
            pd          <= 1'b1;
            dout        <= '0;
            valid       <= 1'b0;
        end else begin
            bs         <= d;
            valid      <= 1'b0;
            pd         <= !en;

            // pointers and count from the ended cycle
            p <= p_next;
            q <= q_next;
            if (run)
                ones <= ones_final;

            // next cycle
            if (!en) begin
                mode        <= IDLE;
                clock_index <= '0;
                decade      <= '0;
                pre         <= 1'b0;
                run         <= 1'b0;
                int_rst     <= 1'b1;
                sel         <= 8'b1 << q_next;
            end else if (mode == IDLE || last_warm || last_conv) begin
                if (mode == IDLE) begin
                    mode <= WARM;
                end else begin
                    mode <= CONV;
                    ones <= '0;
                end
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
                pre         <= 1'b1;
                run         <= 1'b0;
                int_rst     <= 1'b1;
                sel         <= 8'b1 << q_next;
            end else begin
                clock_index <= clock_index + 12'd1;
                if (mode == WARM) begin
                    pre     <= 1'b1;
                    run     <= 1'b0;
                    int_rst <= 1'b1;
                    sel     <= 8'b1 << q_next;
                end else begin
                    decade  <= (decade == 4'd9) ? 4'd0 : decade + 4'd1;
                    int_rst <= 1'b0;
                    if (decade == 4'd9) begin
                        pre <= 1'b1;
                        run <= 1'b0;
                        sel <= 8'b1 << q_next;
                    end else begin
                        pre <= 1'b0;
                        run <= 1'b1;
                        sel <= 8'b1 << p_next;
                    end
                end
            end
        end
    end

endmodule
