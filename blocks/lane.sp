* ============================================================================
* lane.sp    PAM4 receive slice, pads to d[15:0]
* ============================================================================
.include bias.sp
.include term.sp
.include ctle.sp
.include slicer.sp
.include thr_dac.sp
.include therm2bin.sp
.include demux.sp
.include dll.sp

* Threshold codes th<phase><slicer><bit>: phase 0..3, slicer u (upper),
* m (middle) or l (lower), bit 5 (MSB) to 0.
* The supplies lead the port list. ngspice reads only the first 100 ports of a
* subcircuit as nodes when it substitutes parameters, so a later port named
* like the global parameter vdd would be cut from the supply.
.subckt lane vdd vss rxp rxn refclk iref en dll_en rate preset null c2 c1 c0
+ th0u5 th0u4 th0u3 th0u2 th0u1 th0u0 th0m5 th0m4 th0m3 th0m2 th0m1 th0m0 th0l5 th0l4 th0l3 th0l2 th0l1 th0l0
+ th1u5 th1u4 th1u3 th1u2 th1u1 th1u0 th1m5 th1m4 th1m3 th1m2 th1m1 th1m0 th1l5 th1l4 th1l3 th1l2 th1l1 th1l0
+ th2u5 th2u4 th2u3 th2u2 th2u1 th2u0 th2m5 th2m4 th2m3 th2m2 th2m1 th2m0 th2l5 th2l4 th2l3 th2l2 th2l1 th2l0
+ th3u5 th3u4 th3u3 th3u2 th3u1 th3u0 th3m5 th3m4 th3m3 th3m2 th3m1 th3m0 th3l5 th3l4 th3l3 th3l2 th3l1 th3l0
+ rst d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 wclk vctrl slip

* bias and front end
xbias iref vdd vbn vcm vdd vss bias
xterm rxp rxn vcm vss term
xctle rxp rxn sp sn c2 c1 c0 en null vbn vdd vss ctle
cw_sp sp vss 30f   $ 200 um met2 across the slicer column
cw_sn sn vss 30f   $ 200 um met2 across the slicer column

* phase 0
xs0u sp sn ck0 en q0u qb0u dp0u dn0u vdd vss slicer
xd0u th0u5 th0u4 th0u3 th0u2 th0u1 th0u0 ck0 en dp0u dn0u vbn vdd vss thr_dac
xs0m sp sn ck0 en q0m qb0m dp0m dn0m vdd vss slicer
xd0m th0m5 th0m4 th0m3 th0m2 th0m1 th0m0 ck0 en dp0m dn0m vbn vdd vss thr_dac
xs0l sp sn ck0 en q0l qb0l dp0l dn0l vdd vss slicer
xd0l th0l5 th0l4 th0l3 th0l2 th0l1 th0l0 ck0 en dp0l dn0l vbn vdd vss thr_dac
xt0 q0u q0m q0l b01 b00 vdd vss therm2bin

* phase 90
xs1u sp sn ck90 en q1u qb1u dp1u dn1u vdd vss slicer
xd1u th1u5 th1u4 th1u3 th1u2 th1u1 th1u0 ck90 en dp1u dn1u vbn vdd vss thr_dac
xs1m sp sn ck90 en q1m qb1m dp1m dn1m vdd vss slicer
xd1m th1m5 th1m4 th1m3 th1m2 th1m1 th1m0 ck90 en dp1m dn1m vbn vdd vss thr_dac
xs1l sp sn ck90 en q1l qb1l dp1l dn1l vdd vss slicer
xd1l th1l5 th1l4 th1l3 th1l2 th1l1 th1l0 ck90 en dp1l dn1l vbn vdd vss thr_dac
xt1 q1u q1m q1l b11 b10 vdd vss therm2bin

* phase 180
xs2u sp sn ck180 en q2u qb2u dp2u dn2u vdd vss slicer
xd2u th2u5 th2u4 th2u3 th2u2 th2u1 th2u0 ck180 en dp2u dn2u vbn vdd vss thr_dac
xs2m sp sn ck180 en q2m qb2m dp2m dn2m vdd vss slicer
xd2m th2m5 th2m4 th2m3 th2m2 th2m1 th2m0 ck180 en dp2m dn2m vbn vdd vss thr_dac
xs2l sp sn ck180 en q2l qb2l dp2l dn2l vdd vss slicer
xd2l th2l5 th2l4 th2l3 th2l2 th2l1 th2l0 ck180 en dp2l dn2l vbn vdd vss thr_dac
xt2 q2u q2m q2l b21 b20 vdd vss therm2bin

* phase 270
xs3u sp sn ck270 en q3u qb3u dp3u dn3u vdd vss slicer
xd3u th3u5 th3u4 th3u3 th3u2 th3u1 th3u0 ck270 en dp3u dn3u vbn vdd vss thr_dac
xs3m sp sn ck270 en q3m qb3m dp3m dn3m vdd vss slicer
xd3m th3m5 th3m4 th3m3 th3m2 th3m1 th3m0 ck270 en dp3m dn3m vbn vdd vss thr_dac
xs3l sp sn ck270 en q3l qb3l dp3l dn3l vdd vss slicer
xd3l th3l5 th3l4 th3l3 th3l2 th3l1 th3l0 ck270 en dp3l dn3l vbn vdd vss thr_dac
xt3 q3u q3m q3l b31 b30 vdd vss therm2bin

* retime and demux
xdemux b01 b00 b11 b10 b21 b20 b31 b30 ck0 ck90 ck180 ck270 rst
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd vss demux

* clocks
xdll refclk dll_en rate preset en vbn ck0 ck90 ck180 ck270 wclk vctrl vdd vss slip dll
.ends lane
