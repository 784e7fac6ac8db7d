* Soacol readout noise estimate
.include ../spice/soacol_amp.spice

.param cs=1.1p cf=0.5p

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

* pixel held by a noiseless source, so the photodiode's reset noise stays out
vpix_src pix_drive 0 {vrst_level-0.05} ac 1
rpix pix_drive pix 1k noisy=0
xpixel vdd vrst vwell pix high high col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255

* a pixel of another column in reset on the rail, with its photodiode's charge
xpixel_reset vdd vrst vwell pix_reset vss vss line_other vss soacol_pixel
cpd_reset pix_reset vss q='48f*0.7/0.5*(pow(1+v(pix_reset,vss)/0.7,0.5)-1)'
rline_other line_other vss 1meg noisy=0
irail_probe vss vrst dc 0 ac 0

* amplifier in the amplify phase, switches driven from dc sources
vreset_gate reset_gate 0 0
xamp vdd vss col vref out vbn reset_gate vss vss high vss vss vss vss high pd pd_n soacol_amp
xload out vss cap_cmim w=25.8u l=25.8u m=1

* set the floating summing node's DC level for the operating point only
rbias out xamp.sum 1g noisy=0

* OTA input capacitance, from a separate copy
xcopy vdd vss vref probe copy_out vbn copy_a copy_b pd pd_n soacol_ota
vprobe probe_drive 0 0.75 ac 1
rprobe probe_drive probe 1 noisy=0

* temperature for kT
btemp temperature 0 v=temper

.control
op
let kelvin = v(temperature) + 273.15

* amplify phase
noise v(out) vpix_src dec 20 1k 1g
setplot noise2
let amplify = onoise_total

* reset phase, whose noise is frozen on the capacitors
let gate_high = @vhigh[dc]
alter vreset_gate dc = $&gate_high
noise v(out) vpix_src dec 20 1k 1g
setplot noise4
let frozen = onoise_total

* input capacitance of the OTA at 1 MHz
ac lin 1 1meg 1meg
let cin = abs(imag(i(vprobe)))/(2*pi*1e6)
set cin_value = $&cin

* column gain, pixel node to out, back in the amplify phase
alter vreset_gate dc = 0
ac lin 1 100k 100k
let gain = abs(v(out)/v(pix))
set gain_value = $&gain

* rail noise, which every pixel reset freezes on pix
* The pin's pole (about 1.2 MHz) lies far below the reset device's bandwidth, so pix follows vrst
* during a reset. The reset device's own noise is the photodiode's reset noise, which the row
* leaves out, so the rail is read at vrst. A row's signal and reset levels come from resets a frame
* (1.024 ms) apart: above about 1 kHz the two samples of the rail are uncorrelated and add in power,
* below it they cancel, so the band starts at 1 kHz and the term is sqrt(2) times the rail's noise.
noise v(vrst) vpix_src dec 20 1k 1g
setplot noise6
let rail = onoise_total

* rail capacitance, for its kT/C floor, which shows that the kit resistors make noise
alter vpix_src ac = 0
alter irail_probe ac = 1
ac lin 1 10meg 10meg
let crail = imag(1/v(vrst))/(2*pi*1e7)

* sampled kT/C of Cs and Cf, referred to out
let ktc = 1.380649e-23*kelvin*(1.1e-12 + 0.5e-12)/(0.5e-12)^2
let refer = (1.1e-12 + $cin_value)/0.5e-12
let rail_out = sqrt(2)*$gain_value*noise6.rail
let output_uv = 1e6*sqrt(noise2.amplify^2 + (noise4.frozen*refer)^2 + ktc + rail_out^2)
let amplify_uv = 1e6*noise2.amplify
let frozen_uv = 1e6*noise4.frozen*refer
let ktc_uv = 1e6*sqrt(ktc)
let cin_ff = 1e15*$cin_value
let rail_vrst_uv = 1e6*noise6.rail
let rail_floor_uv = 1e6*sqrt(1.380649e-23*kelvin/crail)
let rail_uv = 1e6*rail_out
let crail_pf = 1e12*crail
let gain = $gain_value
print amplify_uv frozen_uv ktc_uv cin_ff gain rail_vrst_uv rail_floor_uv crail_pf rail_uv output_uv
.endc
