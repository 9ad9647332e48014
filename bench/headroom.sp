* Rigtap headroom at trim 15: the output buffer's tail and pair at the 0.665 V floor (code 0), its tail
* current at code 16, and the buffer's tail and pair and every pair, cascode and tail of both
* reference amplifiers at codes 0 and 31, the ends of the buffer's input range
.param vstart={vdd} tramp=1n trim=15 tslot=5u
.csparam tslot={tslot}
.csparam trim={trim}
.include bench/dut.spice

* code 0 for one slot, then code 16, then code 31
Vc0 c0_src 0 PWL(0 0 {2*tslot} 0 {2*tslot+edge} {vdd})
Vc1 c1_src 0 PWL(0 0 {2*tslot} 0 {2*tslot+edge} {vdd})
Vc2 c2_src 0 PWL(0 0 {2*tslot} 0 {2*tslot+edge} {vdd})
Vc3 c3_src 0 PWL(0 0 {2*tslot} 0 {2*tslot+edge} {vdd})
Vc4 c4_src 0 PWL(0 0 {tslot} 0 {tslot+edge} {vdd})

.control
set num_threads=1
save v(out)
save @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* every pair, cascode and tail (one unit of each tail) of both reference amplifiers
save @m.xdut.xopen.xref.xatop.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xatop.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xatop.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xatop.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xatop.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xactr.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xactr.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xactr.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xactr.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xref.xactr.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tstop = 3*tslot
tran 5n $&tstop

* operating point at the end of each slot
let t0 = tslot - 10n
let t16 = 2*tslot - 10n
meas tran out0 find v(out) at=$&t0
meas tran out16 find v(out) at=$&t16
meas tran tail_vds find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds] at=$&t0
meas tran tail_vdsat find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=$&t0
meas tran tail_id0 find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[id] at=$&t0
meas tran tail_id16 find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[id] at=$&t16
meas tran a_vds find @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&t0
meas tran a_vdsat find @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t0
meas tran b_vds find @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&t0
meas tran b_vdsat find @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t0

* the devices' VDS and vdsat over the run, read by the post at the end of the code-0 and
* code-31 slots (the buffer's pair and tail too, at code 31)
let t31 = 3*tslot - 10n
meas tran out31 find v(out) at=$&t31
set wr_singlescale
set wr_vecnames
wrdata headroom_devices.dat @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xatop.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xatop.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xatop.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xatop.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xatop.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xatop.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xactr.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xactr.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xactr.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xactr.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xopen.xref.xactr.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xref.xactr.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* operating point for the post: margins, the worse pair device and the level check
echo "trim $&trim" > headroom.txt
echo "out0 $&out0" >> headroom.txt
echo "out16 $&out16" >> headroom.txt
echo "out31 $&out31" >> headroom.txt
echo "tslot $&tslot" >> headroom.txt
echo "tail_vds $&tail_vds" >> headroom.txt
echo "tail_vdsat $&tail_vdsat" >> headroom.txt
echo "tail_id0 $&tail_id0" >> headroom.txt
echo "tail_id16 $&tail_id16" >> headroom.txt
echo "a_vds $&a_vds" >> headroom.txt
echo "a_vdsat $&a_vdsat" >> headroom.txt
echo "b_vds $&b_vds" >> headroom.txt
echo "b_vdsat $&b_vdsat" >> headroom.txt
.endc
.end
