* outbuf loop gain, follower loop broken at out -> inn (Tian double injection)
.include models.spice
.include ../../netlist/outbuf.spice

* force
.param vin=0.9
vsup vdd 0 {vdd}
vin src 0 {vin}

* copy v: voltage injection, vinjv from out to inn
rsrcv src inpv 10k
ctreev inpv 0 80f
ibv vdd ibv 10u
xdutv vdd 0 inpv innv outv ibv outbuf
xclv outv 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cvcov outv 0 0.5p
vinjv innv outv dc 0 ac 1

* copy i: current injection into inn, zero-volt probe from out to inn
rsrci src inpi 10k
ctreei inpi 0 80f
ibi vdd ibi 10u
xduti vdd 0 inpi inni outi ibi outbuf
xcli outi 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cvcoi outi 0 0.5p
vinji inni outi dc 0
iinji 0 inni dc 0 ac 1

.control
set num_threads=1
let pm_worst = 1000
let ugf_worst = 0
let levels = vector(3)
let levels[0] = 0.665
let levels[1] = 0.9
let levels[2] = 1.15
let k = 0
while k < 3
  alter vin dc = levels[k]
  op
  let offset_mv = 1000*(v(outv) - v(inpv))
  set offset = "$&offset_mv"
  ac dec 50 10k 3g
  let tv = -v(outv)/v(innv)
  let ia = -i(vinji)
  let ib = ia + 1
  let ti = -ia/ib
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = 0
  let phu = -180
  if tdb[0] > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
  end
  let pm = 180 + phu
  let a0 = tdb[0]
  let lvl = levels[k]
  let ugfm = ugf/1e6
  echo "level $&lvl: offset_mv $offset ugf_mhz $&ugfm pm_deg $&pm a0_db $&a0"
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
  let k = k + 1
end
let ugf_mhz = ugf_worst/1e6
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
