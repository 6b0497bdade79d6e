.subckt detector vdd vss ring0 clk cal cpl

* divided cco1 against clk, and clk in its place during calibration (coupling at half)
xdetect vdd vss ring0 clk detect xor2
xhold vdd vss detect clk cal cpl mux2

cw_detect detect vss 1f
.ends detector
