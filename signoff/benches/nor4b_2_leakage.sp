* sky130_fd_sc_hd__nor4b_2 leakage power with A, B and C low and D_N high
xdut A B C D_N VGND VNB VPB VPWR Y sky130_fd_sc_hd__nor4b_2
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
va A 0 0
vb B 0 0
vc C 0 0
vd D_N 0 {vdd}

.option gmin=1e-18 abstol=1e-16 reltol=1e-6 itl1=5000
.control
op
let leakage_pw = -1e12 * (v(vpwr) * i(vvpwr) + v(vpb) * i(vvpb) + v(d_n) * i(vd))
echo "leakage_pw = $&leakage_pw"
.endc
.end
