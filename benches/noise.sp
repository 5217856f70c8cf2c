** Input-referred noise of one integration, estimated from .noise

* ngspice has no periodic noise analysis, so each phase is a .noise run at its operating point:
* the input-bus reset when phi1e opens, then the charge left on the holding capacitor when phi2 ends.

.include spice/hold_array.spice

* Idle holding capacitors and the bit-0 middle node float; a 100 Gohm shunt on every node gives them
* a DC level. It is noisy, so the noise is integrated from 1 MHz, where its share is about 15 uV.
* Below that the OTA's noise acts as an offset that the alternating polarity cancels.
.option rshunt=1e11

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias iota vcm bias

* pixel at 0.6 V through the bench source impedance, which is the pixel's and not counted
vpixp pixp 0 0.6 ac 1
vpixn pixn 0 0.6
rpixp pixp vinp 2k noisy=0
rpixn pixn vinn 2k noisy=0

* switch levels at phi2, changed to phi1 below
vp1 p1 0 0
vp1b p1_b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2_b 0 0
vrst rst 0 0
vrstb rst_b 0 {vdd}
vstr str 0 0
vstrb str_b 0 {vdd}
vfl fl 0 0
vsel sel 0 {vdd}
vselb sel_b 0 0
vcb cben 0 {vdd}
vcbb cben_b 0 0
vhold hold 0 0

xota vdd 0 inp inn outp outn vcm iota hold p1 p1_b p2 p2_b ota
xsamp vdd 0 vinp vinn inp inn vcm str str_b 0 vdd p2 p2_b 0 vdd rst rst_b sampler
xarr vdd 0 inp inn outp outn
+ sel sel_b 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd hold_array
* Cb at code 19 (bits 4, 1 and 0), about the trimmed value, and Cx
xcb vdd 0 inp inn outp outn vcm cben cben_b cben cben_b 0 vdd 0 vdd cben cben_b 0 vdd 0 vdd
+ cben cben_b fl cb_bank

* The buses float in phi2, so DC feedback from the outputs comes through inductors open in the band.
ldcp outp inn 1e12
ldcn outn inp 1e12

* The SC CMFB has no DC path in phi2: its settled state is imposed through an inductor open in AC.
ecmfb cmfb_dc 0 vol='v(xota.cmfb_bias) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcmfb cmfb_dc xota.cmfb 1e12

* thermal energy at the run's temperature, read back in the control section
bkt kt 0 v=1.380649e-23*(273.15+temper)*1e21

* probes: bus voltage, and charge left on CH over CS
ebus qbus 0 inn inp 1
ehp qch qhn xarr.xc0.ya xarr.xc0.xa 4
ehn qhn 0 xarr.xc0.xb xarr.xc0.yb 4

.control
op
let high = v(vdd)
set supply = $&high
let kt = v(kt) * 1e-21

* phi2: holding capacitor in the loop, Cb and Cx connected; the charge left on CH when phi2 ends
noise v(qch) vpixp dec 20 1meg 100g
let s_transfer = onoise_total^2

* phi1: bus reset and sampler. The reset leaves kT C of charge on the island, and C follows from
* the bus noise itself (kT/C per side), which takes in the OTA's input as the reset switch sees it.
alter vp1 dc = $supply
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply
alter vrst dc = $supply
alter vrstb dc = 0
alter vstr dc = $supply
alter vstrb dc = 0
alter vfl dc = $supply
alter vsel dc = 0
alter vselb dc = $supply
alter vcb dc = 0
alter vcbb dc = $supply
noise v(qbus) vpixp dec 20 1meg 100g
let v_bus = onoise_total
let c_island = 2 * op1.kt / v_bus^2
let s_reset = 2 * op1.kt * c_island / 100e-15^2

* Cb and Cx flushed to vcm in phi1 carry kT C of charge per side (Cb at code 19: 20.2 fF, Cx 6.7 fF)
let s_flush = 2 * op1.kt * 26.9e-15 / 100e-15^2

let total = sqrt(s_reset + noise2.s_transfer + s_flush) * 1e6
let reset_uv = sqrt(s_reset) * 1e6
let transfer_uv = sqrt(noise2.s_transfer) * 1e6
let flush_uv = sqrt(s_flush) * 1e6
let island = c_island * 1e15
echo "noise_uv = $&total"
echo "reset_uv = $&reset_uv"
echo "transfer_uv = $&transfer_uv"
echo "flush_uv = $&flush_uv"
echo "island_ff = $&island"
.endc

.end
