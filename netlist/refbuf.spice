* Rigtap reference buffer
.subckt refbuf vdd vss vref trim0 trim1 trim2 trim3 rt rb ctr ib_top ib_ctr

* amplifiers
XATOP vdd vss vref sel rt ib_top refamp $ span: rt = vref / f(trim)
XACTR vdd vss vref ctr rb ib_ctr refamp $ centre servo: ctr = vref

* extra sink on rb so that both second stages carry about the same current
XMSK1 rb ib_ctr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 1 of 3, mirrors A_ctr's bias diode, sink 70 uA in all
XMSK2 rb ib_ctr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 3, mirrors A_ctr's bias diode, sink 70 uA in all
XMSK3 rb ib_ctr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 3, mirrors A_ctr's bias diode, sink 70 uA in all

* reservoirs
XCRT rt vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 $ >= 5 pF at ff, holds rt through the tree kick
XCRB rb vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 $ >= 5 pF at ff, holds rb through the tree kick

* trim ladder and tap selector
XSEL vdd vss rt sel trim0 trim1 trim2 trim3 trimsel
.ends refbuf
