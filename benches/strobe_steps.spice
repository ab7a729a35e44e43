* forced timepoints every 1 ns from 60 to 200 ns after each rising clk edge, which
* covers the strobe's rising edge and the decision at every corner. The StrongARM
* regenerates in under 1 ns, and at larger steps ngspice's implicit integration damps
* that unstable mode and holds the latch at its metastable point through the strobe.
vstep step 0 pwl(0 0 60n 0 61n 1 62n 0 63n 1 64n 0 65n 1 66n 0 67n 1 68n 0 69n 1 70n 0 71n 1
+ 72n 0 73n 1 74n 0 75n 1 76n 0 77n 1 78n 0 79n 1 80n 0 81n 1 82n 0 83n 1 84n 0 85n 1 86n 0
+ 87n 1 88n 0 89n 1 90n 0 91n 1 92n 0 93n 1 94n 0 95n 1 96n 0 97n 1 98n 0 99n 1 100n 0 101n 1
+ 102n 0 103n 1 104n 0 105n 1 106n 0 107n 1 108n 0 109n 1 110n 0 111n 1 112n 0 113n 1 114n 0
+ 115n 1 116n 0 117n 1 118n 0 119n 1 120n 0 121n 1 122n 0 123n 1 124n 0 125n 1 126n 0 127n 1
+ 128n 0 129n 1 130n 0 131n 1 132n 0 133n 1 134n 0 135n 1 136n 0 137n 1 138n 0 139n 1 140n 0
+ 141n 1 142n 0 143n 1 144n 0 145n 1 146n 0 147n 1 148n 0 149n 1 150n 0 151n 1 152n 0 153n 1
+ 154n 0 155n 1 156n 0 157n 1 158n 0 159n 1 160n 0 161n 1 162n 0 163n 1 164n 0 165n 1 166n 0
+ 167n 1 168n 0 169n 1 170n 0 171n 1 172n 0 173n 1 174n 0 175n 1 176n 0 177n 1 178n 0 179n 1
+ 180n 0 181n 1 182n 0 183n 1 184n 0 185n 1 186n 0 187n 1 188n 0 189n 1 190n 0 191n 1 192n 0
+ 193n 1 194n 0 195n 1 196n 0 197n 1 198n 0 199n 1 200n 0 {period} 0 r=0)
rstep step 0 1k
