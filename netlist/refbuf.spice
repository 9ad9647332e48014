* Rigtap reference buffer
.subckt refbuf vdd vss vref trim0 trim1 trim2 trim3 rt rb ctr ib_top ib_ctr rt_amp rb_amp
* rt_amp and rb_amp are the amplifier outputs; the level above joins them to rt and rb

* amplifiers
XATOP vdd vss vref sel rt_amp ib_top refamp $ span: rt = vref / f(trim)
XACTR vdd vss vref ctr_f rb_amp ib_ctr refamp $ centre servo: ctr = vref

* centre sense: ctr through a slow path, the string ends through a capacitive copy of the string
XRF ctr ctr_f vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 MOhm with 5.8 pF: the servo trims ctr over ~3 us and ignores the tree's charge on the string
XCF ctr_f rb sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF, 33 string units: above ~60 kHz the servo holds (31 rt + 33 rb)/64
XCG ctr_f rt sky130_fd_pr__cap_mim_m3_1 w=36.16 l=38.5 $ 31/33 of XCF with the model's edge growth of 0.15 um, within 0.03 % over the cap corners; A_ctr's input sits at the servo's virtual ground, so the larger pair leaves the match (ctr/rt 5e-4 at 100 kHz, best w 36.2)

* extra sink on rb so that both second stages carry about the same current
XMSK1 rb_amp ib_ctr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 1 of 3, mirrors A_ctr's bias diode, sink 70 uA in all
XMSK2 rb_amp ib_ctr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 3, mirrors A_ctr's bias diode, sink 70 uA in all
XMSK3 rb_amp ib_ctr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 3, mirrors A_ctr's bias diode, sink 70 uA in all

* reservoirs
XCRT rt vss sky130_fd_pr__cap_mim_m3_1 w=92 l=92 $ 15 pF at ff, holds rt through the tree kick to about 6 mV
XCRB rb vss sky130_fd_pr__cap_mim_m3_1 w=92 l=92 $ 15 pF at ff, holds rb through the tree kick to about 7 mV

* trim ladder and tap selector
XSEL vdd vss rt sel trim0 trim1 trim2 trim3 trimsel
.ends refbuf
