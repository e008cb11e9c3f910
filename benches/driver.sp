driver and inter-stage network into an output stage stand-in

.param pin_dbm=5 fin=9e9 rsrc=50
.param vemf={sqrt(8*2*rsrc*1e-3*10**(pin_dbm/10))/2}
.param tramp=1n tstart=0.2n tstop=6n
.csparam rsrc={rsrc} tstart={tstart} tstop={tstop} vsupply={vdd}

* supply feed
vsup sup 0 {vdd}
lfeed sup feed 0.3n
rfeed feed vcc 0.2

* driver base bias, a replica at the driver's current density
irepd 0 repd 0.893m
xqrepd repd repd erepd 0 npn13G2 Nx=1
xrrepd erepd 0 0 rppd w=3.6u l=1.8u b=0
evbd vbdsrc 0 repd 0 1
rvbd vbdsrc vbd 3

* driver cascode base
vvcd vcdsrc 0 1.5
rvcd vcdsrc vcd 3

* differential source, 2 x 50 ohm, ac and ramped 9 GHz drive in series
vacp sp sacp dc 0 ac 0.5
vacn sn sacn dc 0 ac 0.5 180
btrp sacp 0 v = {vemf}*sin(2*pi*{fin}*time)*min(max((time-{tstart})/{tramp}, 0), 1)
btrn sacn 0 v = -{vemf}*sin(2*pi*{fin}*time)*min(max((time-{tstart})/{tramp}, 0), 1)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* blocks under test
xdrv inp inn drvp drvn vbd vcd 0 pa_driver
xis drvp drvn isp isn vcc 0 pa_interstage

* output stage stand-in bias, a replica at 0.15 mA an emitter
irepo 0 repo 0.157m
xqrepo repo repob 0 0 npn13G2 Nx=1
xrrepo repo repob 0 rhigh w=1u l=121.6u b=0
evbo vbosrc 0 repo 0 1
rvbo vbosrc vbo 2
vvco vcosrc 0 1.3
rvco vcosrc vco 2
vcol col 0 {vdd}

* output stage stand-in, segment A (m=6) and B (m=4) a side
xcap isp bap cap_cmim w=52u l=52u  $ 4 pF
xrap vbo bap 0 rhigh w=1u l=1.92u b=0  $ 3k ballast
xqap cep bap 0 0 npn13G2 Nx=10 m=6
xcbp isp bbp cap_cmim w=42u l=42u  $ 2.7 pF
xrbp vbo bbp 0 rhigh w=1u l=2.94u b=0  $ 4.5k ballast
xqbp cep bbp 0 0 npn13G2 Nx=10 m=4
xqcp col vco cep 0 npn13G2 Nx=10 m=10
xcan isn ban cap_cmim w=52u l=52u
xran vbo ban 0 rhigh w=1u l=1.92u b=0
xqan cen ban 0 0 npn13G2 Nx=10 m=6
xcbn isn bbn cap_cmim w=42u l=42u
xrbn vbo bbn 0 rhigh w=1u l=2.94u b=0
xqbn cen bbn 0 0 npn13G2 Nx=10 m=4
xqcn col vco cen 0 npn13G2 Nx=10 m=10

.control
set num_threads=1

* small signal
ac lin 61 6e9 12e9
let vin = v(inp) - v(inn)
let vb = v(bap) - v(ban)
let gain = db(vb/vin)
let zin = vin/((v(sp) - v(inp))/rsrc)
let s11 = db((zin - 2*rsrc)/(zin + 2*rsrc))
meas ac gain_6ghz_db find gain at=6e9
meas ac gain_9ghz_db find gain at=9e9
meas ac gain_12ghz_db find gain at=12e9
meas ac gain_min_db min gain
meas ac sdd11_6ghz_db find s11 at=6e9
meas ac sdd11_9ghz_db find s11 at=9e9
meas ac sdd11_12ghz_db find s11 at=12e9
meas ac sdd11_max_db max s11

* +5 dBm at 9 GHz
save v(repd) v(bap) v(ban) vsup#branch vvcd#branch evbd#branch
save @q.xdrv.xqcep.qnpn13g2[ic] @q.xdrv.xqcen.qnpn13g2[ic] @q.xqcp.qnpn13g2[ic]
tran 1p $&tstop 0 1p
let twin = tstop - 1n
let ip = @q.xdrv.xqcep.qnpn13g2[ic]
let in = @q.xdrv.xqcen.qnpn13g2[ic]
let vbase = v(bap) - v(ban)
let pdrv = -vsupply*vsup#branch - 1.5*vvcd#branch - v(repd)*evbd#branch
* idle figures come from the run before the ramp, since a failed .op passes silently
meas tran iq_p avg ip from=0.05n to=$&tstart
meas tran iq_n avg in from=0.05n to=$&tstart
meas tran idrv_p avg ip from=$&twin to=$&tstop
meas tran idrv_n avg in from=$&twin to=$&tstop
meas tran vbase_max max vbase from=$&twin to=$&tstop
meas tran vbase_min min vbase from=$&twin to=$&tstop
meas tran vbd_q avg v(repd) from=0.05n to=$&tstart
meas tran iout_q avg @q.xqcp.qnpn13g2[ic] from=0.05n to=$&tstart
meas tran iout_max max @q.xqcp.qnpn13g2[ic] from=$&twin to=$&tstop
meas tran pdc_q avg pdrv from=0.05n to=$&tstart
meas tran pdc avg pdrv from=$&twin to=$&tstop
let ratio_p = idrv_p/iq_p
let ratio_n = idrv_n/iq_n
let vbase_pk = (vbase_max - vbase_min)/2
let iq_ma = 1e3*(iq_p + iq_n)/2
let pdc_q_mw = 1e3*pdc_q
let pdc_mw = 1e3*pdc
let vbd_v = vbd_q
let out_iq_ma = 1e2*iout_q
let out_ipk_ma = 1e2*iout_max
echo "vbd_v = $&vbd_v"
echo "driver_iq_ma = $&iq_ma"
echo "driver_ratio_p = $&ratio_p"
echo "driver_ratio_n = $&ratio_n"
echo "base_swing_diff_pk_v = $&vbase_pk"
echo "output_iq_per_device_ma = $&out_iq_ma"
echo "output_ipk_per_device_ma = $&out_ipk_ma"
echo "driver_pdc_idle_mw = $&pdc_q_mw"
echo "driver_pdc_mw = $&pdc_mw"
.endc
.end
