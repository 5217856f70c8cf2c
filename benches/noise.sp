** Input-referred noise of one integration, estimated from .noise and an AC run

* ngspice has no periodic noise analysis, so each phase is taken at its operating point.
* When phi1e opens, phi1 is still high, so the pixel holds CS's other plate and the island that
* freezes is CS and all else on the bus. Its capacitance comes from an AC run in that state, and
* benches/noise_island.py turns it into the reset term. Cb and Cx are off the bus in phi1 and count
* in the flush term. A .noise run of the charge through a resistor standing in for the reset switch
* (1 to 10 kohm) gave 399 to 411 uV against the 410 uV of this method.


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
* Cb at code 16 (bit 4), about the trimmed value, and Cx
xcb vdd 0 inp inn outp outn vcm 0 vdd 0 vdd 0 vdd 0 vdd cben cben_b 0 vdd 0 vdd
+ cben cben_b fl cb_bank

* The buses float in phi2, so DC feedback from the outputs comes through inductors open in the band.
* They pass only the differential output and hold the bus common mode at vcm, as phi1e leaves it,
* because with a DC path for the common mode the operating point settles with the pair off.
ednp dcp 0 vol='v(vcm) + 0.5*(v(outp) - v(outn))'
ednn dcn 0 vol='v(vcm) - 0.5*(v(outp) - v(outn))'
rdcp dcp dcp_l 1m noisy=0
rdcn dcn dcn_l 1m noisy=0
ldcp dcp_l inn 1e12
ldcn dcn_l inp 1e12

* The SC CMFB has no DC path in phi2: its settled state is imposed through an inductor open in AC.
ecmfb cmfb_dc 0 vol='v(xota.cmfb_bias) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcmfb cmfb_dc xota.cmfb 1e12

* thermal energy at the run's temperature, read back in the control section
bkt kt 0 v=1.380649e-23*(273.15+temper)*1e21
btk tk 0 v=273.15+temper

* island probe: the buses driven from vcm, antiphase, through resistors that are open (1e15 ohm)
* in every run but the AC run of the island
vdrn drvn vcm dc 0 ac 0
vdrp drvp vcm dc 0 ac 0
rdrn drvn inn 1e15 noisy=0
rdrp drvp inp 1e15 noisy=0

* probe: charge left on CH over CS
ehp qch qhn xarr.xc0.ya xarr.xc0.xa 4
ehn qhn 0 xarr.xc0.xb xarr.xc0.yb 4

.control
op
let high = v(vdd)
set supply = $&high
let kt = v(kt) * 1e-21
let temp_k = v(tk)

* phi2: holding capacitor in the loop, Cb and Cx connected; the charge left on CH when phi2 ends
noise v(qch) vpixp dec 20 1meg 100g
let s_transfer = onoise_total^2

* phi1e open, phi1 still high: the reset switches off, the pixel on CS, Cb and Cx off the bus
* and flushed, the idle hold cells off, the OTA in its phi1 state
alter vp1 dc = $supply
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply
alter vrst dc = 0
alter vrstb dc = $supply
alter vstr dc = $supply
alter vstrb dc = 0
alter vfl dc = $supply
alter vsel dc = 0
alter vselb dc = $supply
alter vcb dc = 0
alter vcbb dc = $supply
* pixel at AC ground, bus driven +-1 V about vcm
alter vpixp acmag = 0
* The differential feedback is opened and the drive goes through 1 kohm: with the drawn array the
* phi1 operating point did not converge with the drive at 1 ohm. The admittance is taken at the bus
* nodes, so the drive resistance does not enter it.
alter rdcp resistance = 1e15
alter rdcn resistance = 1e15
alter rdrn resistance = 1k
alter rdrp resistance = 1k
alter vdrn acmag = 1
alter vdrp acmag = 1
alter vdrp acphase = 180
* 0.25 and 0.5 MHz, on the island's plateau at every corner. Sweeps of the drawn array from 0.1 to
* 20 MHz read it within 0.2 % from 0.1 to 0.6 MHz at all four corners (288 fF at typical, 342 fF at
* slow_cold), and CS stays flat to about 3 MHz. Above 1 MHz the island falls, most at slow_cold
* (333 fF at 2 MHz, 318 fF at 4 MHz), where the earlier pair of 2 and 4 MHz failed the flatness
* check. The conductance stays below 0.2 % of the susceptance at fast_hot. ngspice's ac lin 2 gives
* one point, so three are run and the middle one is unused.
ac lin 3 0.25meg 0.5meg
* admittances per side in differential mode: bus current, and the pixel current through CS
let v_diff = v(inn) - v(inp)
let y_island = (i(vdrp) - i(vdrn)) / v_diff
let y_cs = (i(vpixp) - i(vpixn)) / v_diff
let f_lo = real(frequency[0])
let f_hi = real(frequency[2])
let island_g_lo = real(y_island[0])
let island_b_lo = imag(y_island[0])
let island_g_hi = real(y_island[2])
let island_b_hi = imag(y_island[2])
let cs_b_lo = imag(y_cs[0])
let cs_b_hi = imag(y_cs[2])

* Cb and Cx flushed to vcm in phi1 carry kT C of charge per side (Cb at code 16: 17.1 fF, Cx 18.2 fF)
let s_flush = 2 * op1.kt * 35.3e-15 / 100e-15^2

let transfer_uv = sqrt(noise2.s_transfer) * 1e6
let flush_uv = sqrt(s_flush) * 1e6
echo "transfer_uv = $&transfer_uv"
echo "flush_uv = $&flush_uv"

* inputs of the post script, in this run's folder
let temp_k = op1.temp_k
echo "temp_k $&temp_k" > noise_island.txt
echo "cs_design_ff 100" >> noise_island.txt
echo "freq_lo_hz $&f_lo" >> noise_island.txt
echo "freq_hi_hz $&f_hi" >> noise_island.txt
echo "island_g_lo $&island_g_lo" >> noise_island.txt
echo "island_b_lo $&island_b_lo" >> noise_island.txt
echo "island_g_hi $&island_g_hi" >> noise_island.txt
echo "island_b_hi $&island_b_hi" >> noise_island.txt
echo "cs_b_lo $&cs_b_lo" >> noise_island.txt
echo "cs_b_hi $&cs_b_hi" >> noise_island.txt
echo "transfer_uv $&transfer_uv" >> noise_island.txt
echo "flush_uv $&flush_uv" >> noise_island.txt
.endc

.end
