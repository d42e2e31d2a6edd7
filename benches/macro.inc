* una-sram bench fixture: the whole macro as the pattern, march, access, trim and column benches drive it.
* Supplies from {vdd}; the trim pins are static, from the parameter trim_code (code 4 = untrimmed,
* set by the bench that includes this; una/ holds the code that its search picked). Each dout drives 20 fF.
* The input pins (clk, wr_en, a0..a3, din0..din15) are driven by the bench's stimulus, each from
* its source through 100 kohm (each deck's NAME_stim.inc, included after this file; column.sp holds its own).
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*floor(trim_code/4)}
xdut clk wr_en a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ trim0 trim1 trim2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 una_sram
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f
