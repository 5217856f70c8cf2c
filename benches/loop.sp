** OTA loop gain and phase margins in the transfer configuration (phi2)

vdd vdd 0 {vdd}

* 10 uA bias through a cascoded kit mirror
iref vdd ref_top 10u
xmrc ref_top ref_top ref_mid 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrm ref_mid ref_mid 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoc ibias ref_top out_mid 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmom out_mid ref_mid 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcm reference, high impedance and decoupled
vvcm vcm_source 0 {0.5*vdd}
rvcm vcm_source vcm 20k
cvcm vcm 0 2p

* phases held at their phi2 levels
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 1k
vphi1b phi1b_source 0 {vdd}
rphi1b phi1b_source phi1_b 1k
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 1k
vphi2b phi2b_source 0 0
rphi2b phi2b_source phi2_b 1k
vhold hold_source 0 0
rhold hold_source hold 1k

xota vdd 0 inp inn outp outn vcm ibias hold phi1 phi1_b phi2 phi2_b ota

* loop break at the OTA inputs, bus node on one side and OTA pin on the other
vinjp inp busp dc 0 ac 0
vinjn inn busn dc 0 ac 0 180
iinjp 0 inp dc 0 ac 0
iinjn 0 inn dc 0 ac 0 180

* holding capacitors in feedback
xchp busn outp cap_cmim w=16.3u l=16.3u m=1
xchn busp outn cap_cmim w=16.3u l=16.3u m=1

* The floating buses get their DC level through inductors that are open above 1 Hz. They carry
* only the differential output and hold the bus common mode at vcm, where phi1e leaves it. With a
* DC path for the output common mode as well, the operating point settles with the pair off and
* the outputs at ground.
ebusp busp_dc 0 vol='v(vcm) - 0.5*(v(outp) - v(outn))'
ebusn busn_dc 0 vol='v(vcm) + 0.5*(v(outp) - v(outn))'
lbusp busn_dc busn 1e12
lbusn busp_dc busp 1e12

* sampling capacitors, input plates shorted in phi2
xcsp busp cs_short cap_cmim w=8.1u l=8.1u m=1
xcsn busn cs_short cap_cmim w=8.1u l=8.1u m=1
rcs cs_short vcm 1g

* Cb in positive feedback, bus coupling, wiring and junctions
xcbp outp busp cap_cmim w=4.2u l=4.2u m=1
xcbn outn busn cap_cmim w=4.2u l=4.2u m=1
xcpp outp busn cparasitic c=20f
xcpn outn busp cparasitic c=20f
xgbp busp 0 cparasitic c=40f
xgbn busn 0 cparasitic c=40f
xgop outp 0 cparasitic c=100f
xgon outn 0 cparasitic c=100f

* The SC CMFB has no DC path to its control node in phi2. Its settled state
* (cmfb - cmfb_bias = output CM - vcm) is imposed through an inductor that is
* open in the AC sweep, so the switched-capacitor network is seen at its phi2 state.
ecmfb cmfb_dc 0 vol='v(xota.cmfb_bias) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcmfb cmfb_dc xota.cmfb 1e12

* common-mode injection points
icmfb 0 xota.cmfb dc 0 ac 0
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

.control
op

* differential loop, voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 40 1 10g
let vy = v(inp) - v(inn)
let tv = -(v(busp) - v(busn)) / vy
let aota = (v(outp) - v(outn)) / vy

* differential loop, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 1 10g
let ixy = -(i(vinjp) - i(vinjn))
let ti = -ixy / (1 + ixy)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* common-mode loop, injections at cmfb and at the outputs
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @icmfb[acmag] = 1
ac dec 40 1 10g
let forward = 0.5 * (v(outp) + v(outn)) / v(xota.cmfb)
alter @icmfb[acmag] = 0
alter @icmp[acmag] = 0.5
alter @icmn[acmag] = 0.5
ac dec 40 1 10g
let feedback = v(xota.cmfb) / (0.5 * (v(outp) + v(outn)))
let tcm = -ac3.forward * feedback

* margins at the last unity crossing
let freq = real(ac2.frequency)
let npoints = length(freq)
let dmag = mag(ac2.t)
let dphase = 180 / pi * ph(ac2.t)
let cmag = mag(ac4.tcm)
let cphase = 180 / pi * ph(ac4.tcm)
let pm = -1
let cmpm = -1
let k = 0
while k < npoints - 1
  if dmag[k] >= 1 and dmag[k+1] < 1
    let frac = (dmag[k] - 1) / (dmag[k] - dmag[k+1])
    let pm = 180 - abs(dphase[k] + frac * (dphase[k+1] - dphase[k]))
  end
  if cmag[k] >= 1 and cmag[k+1] < 1
    let frac = (cmag[k] - 1) / (cmag[k] - cmag[k+1])
    let cmpm = 180 - abs(cphase[k] + frac * (cphase[k+1] - cphase[k]))
  end
  let k = k + 1
end

let gain = db(ac1.aota[0])
echo "gain_db = $&gain"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"

* gain at full scale
* The DC loop holds the outputs 300 mV either side of the common mode, and the slope at 1 Hz is
* read for each sign of the swing.
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter vinjp dc = 0.3
alter vinjn dc = -0.3
ac dec 1 1 10
let fs = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter vinjp dc = -0.3
alter vinjn dc = 0.3
ac dec 1 1 10
let fs = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_fs = min(ac5.fs[0], ac6.fs[0])
echo "gain_fs_db = $&gain_fs"
.endc

.end
