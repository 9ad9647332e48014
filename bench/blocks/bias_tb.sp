Rigtap bias: start-up from a 10 us supply ramp, output currents
.include models.spice
.include ../../netlist/bias.spice

* force
vsup vdd 0 pwl(0 0 10u {vdd})

* DUT
xdut vdd 0 top ctr out bias

* loads: amplifier ib pins, diode-connected NMOS
vmt top lt 0
vmc ctr lc 0
vmo out lo 0
xlt lt lt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlc lc lc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlo lo lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

.control
set num_threads=1
save i(vsup) i(vmt) i(vmc) i(vmo) v(lt) v(xdut.ns) @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xms1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]
tran 10n 40u 0 20n
meas tran it find i(vmt) at=39u
meas tran ic find i(vmc) at=39u
meas tran io find i(vmo) at=39u
meas tran isup find i(vsup) at=39u
meas tran ipull find @m.xdut.xms1.msky130_fd_pr__pfet_01v8[id] at=39u
meas tran ikick find @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id] at=39u
meas tran vload find v(lt) at=39u
meas tran vns find v(xdut.ns) at=39u
meas tran gm1 find @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm] at=39u
let target = 0.9*it
meas tran t_ready when i(vmt)=target cross=1
let i_top_ua = it*1e6
let i_ctr_ua = ic*1e6
let i_out_ua = io*1e6
let i_total_ua = -isup*1e6
let i_startup_ua = (abs(ipull) + abs(ikick))*1e6
let ready_us = t_ready*1e6
echo "i_top_ua = $&i_top_ua"
echo "i_ctr_ua = $&i_ctr_ua"
echo "i_out_ua = $&i_out_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_startup_ua = $&i_startup_ua"
echo "ready_us = $&ready_us"
echo "v_ib_pin = $&vload"

* gm of the core diode times the core resistor: ln 8 = 2.08 in weak inversion
let gm_r = gm1*vns/(it/4)
echo "gm_r = $&gm_r"
.endc
.end
