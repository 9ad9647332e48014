* Rigtap code-carry glitch: 15 <-> 16 and 7 <-> 8 at trim {trim}, every bit on one edge, then the lower bits 0.5 ns late
.param vstart={vdd} tramp=1n first=0.1u slot=300n late=0.5n
* 300 ns slots: the reference's hump after a carry peaks at 0.2..0.35 mV near 150 ns, and out
* is within 0.1 mV of its final level at the slot's end; 500 ns slots moved the tt figures by
* at most 0.07 mV (peak), 8.3 mV ns (impulse) and 0.3 ns (settling)
.param t1={first} t2={first+slot} t3={first+2*slot} t4={first+3*slot} t5={first+4*slot}
.param t6={first+5*slot} t7={first+6*slot} t8={first+7*slot} t9={first+8*slot}
.csparam trim={trim}
.csparam slot={slot}
* time zero of each case: the middle of its first bit edge
.csparam up16_edge={t1+edge/2}
.csparam down16_edge={t2+edge/2}
.csparam up16_late={t3+edge/2}
.csparam down16_late={t4+edge/2}
.csparam up8_edge={t6+edge/2}
.csparam down8_edge={t7+edge/2}
.csparam up8_late={t8+edge/2}
.csparam down8_late={t9+edge/2}
.csparam tend={t9+slot}
.include bench/dut.spice

* one code a slot from code 15: 16 15 16 15 7 8 7 8 7, 200 ps edges. The carry's bit moves
* at t1..t9; its lower bits move with it at t1, t2, t6, t7 and 0.5 ns later at t3, t4, t8, t9.
* t5 (15 -> 7) moves bit 3 alone, to reach the second carry.
Vc0 c0_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd}
+ {t3+late} {vdd} {t3+late+edge} 0 {t4+late} 0 {t4+late+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd}
+ {t8+late} {vdd} {t8+late+edge} 0 {t9+late} 0 {t9+late+edge} {vdd})
Vc1 c1_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd}
+ {t3+late} {vdd} {t3+late+edge} 0 {t4+late} 0 {t4+late+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd}
+ {t8+late} {vdd} {t8+late+edge} 0 {t9+late} 0 {t9+late+edge} {vdd})
Vc2 c2_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd}
+ {t3+late} {vdd} {t3+late+edge} 0 {t4+late} 0 {t4+late+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd}
+ {t8+late} {vdd} {t8+late+edge} 0 {t9+late} 0 {t9+late+edge} {vdd})
Vc3 c3_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd}
+ {t3+late} {vdd} {t3+late+edge} 0 {t4+late} 0 {t4+late+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0
+ {t8} 0 {t8+edge} {vdd} {t9} {vdd} {t9+edge} 0)
Vc4 c4_src 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
* largest step 0.5 ns: at ff_hot, 0.25 ns moved the peaks by at most 0.56 mV (c8_edge, 31.3 mV),
* the impulses by at most 6.6 mV ns and the settling times by at most 0.5 ns
tran 0.2n $&tend 0 0.5n
wrdata glitch.dat v(out)
echo "up16_edge $&up16_edge" > glitch.edges
echo "down16_edge $&down16_edge" >> glitch.edges
echo "up16_late $&up16_late" >> glitch.edges
echo "down16_late $&down16_late" >> glitch.edges
echo "up8_edge $&up8_edge" >> glitch.edges
echo "down8_edge $&down8_edge" >> glitch.edges
echo "up8_late $&up8_late" >> glitch.edges
echo "down8_late $&down8_late" >> glitch.edges
echo "slot $&slot" >> glitch.edges
echo "end $&tend" >> glitch.edges
echo "trim $&trim" >> glitch.edges
.endc
.end
