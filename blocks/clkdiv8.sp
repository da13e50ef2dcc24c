* Controller clock divider
.subckt clkdiv8 clk clk90 vdd vss

* reset held off
xtie high vdd vss sg13g2_tiehi

* ripple toggle stages, each clocked by the last one's falling output
xdiv2 q2 q2n clk q2n high vdd vss sg13g2_dfrbp_1
xdiv4 q4 q4n q2n q4n high vdd vss sg13g2_dfrbp_1
xdiv8 q8 q8n q4n q8n high vdd vss sg13g2_dfrbp_1

* x2 buffer for the controller's clock pins
xout clk90 q8 vdd vss sg13g2_buf_2
.ends clkdiv8
