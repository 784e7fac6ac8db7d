* Soacol amplifier loop gain, amplify phase
.include ../spice/soacol_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_drive 0 0.75
rref vref_drive vref 50
.include iref.inc
.include reset_level.inc
vpd pd 0 0
vpd_n pd_n 0 {vdd}
vhigh high 0 {vdd}

* pixel at mid range drives the line
vpix pix_drive 0 {vrst_level-0.05}
rpix pix_drive pix 1k
xpix vdd vrst vwell pix high high col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink

* amplifier from its leaves, loop broken at the OTA output
xota vdd vss vref sum ota_out vbn fold_a fold_b pd pd_n soacol_ota
xsc vdd vss col vref sum out vss vss vss high soacol_sc
xdac vdd vss vbt pd_n vss vss vss vss high fold_b fold_a soacol_dac
xtrim_bias vdd vss vbn vbt fold_b pd pd_n soacol_trim_bias
vinject out ota_out dc 0 ac 0
iinject 0 out dc 0 ac 0
xload out vss cap_cmim w=25.8u l=25.8u m=1

* set the floating summing node's DC level for the operating point only
* 1 Gohm is 300 times Cf's impedance at 10 kHz, below the band measured
rbias out sum 1g

.control
op
print v(out) v(sum) v(col)

* voltage injection
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 10k 1g
let tv = -v(ota_out)/v(out)

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10k 1g
let ti = i(vinject)/(1 - i(vinject))

* Middlebrook's double injection
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_100k_db find loop_db at=100k
meas ac crossover_hz when loop_db=0
meas ac crossover_deg find loop_deg when loop_db=0
let phase_margin_deg = 180 + crossover_deg
print phase_margin_deg
.endc
