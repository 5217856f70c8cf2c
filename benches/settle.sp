** OTA settling of a 600 mV differential step with the hold array as load

vdd vdd 0 {vdd}

* bias block: 10 uA in, 10 uA out of the OTA, vcm = VDD/2
iref vdd ref 10u
xbias vdd 0 ref ibias vcm bias

* The run starts from rest (uic): the first slot powers the OTA up, and three more slots
* with cell 5 (cleared) in feedback let the SC CMFB settle. Slots 4 and 5 integrate two
* full-scale samples onto cell 3, 300 mV a side, and slot 6 reads it. Slot 5 swaps the plates
* and the sample's sign, as the column does, because Cx only cancels the plate charge that a
* swap moves: without a swap it takes 4 % of every access. The test slot keeps phi2 high for
* 285 ns to give a final value. Control lines have 0.5 ns edges through 500 Ohm.
vphi1 phi1_source 0 pwl(0n {vdd} 110n {vdd} 110.5n 0 250n 0 250.5n {vdd} 360n {vdd} 360.5n 0 500n 0 500.5n {vdd} 610n {vdd} 610.5n 0 750n 0 750.5n {vdd} 860n {vdd} 860.5n 0 1000n 0 1000.5n {vdd} 1110n {vdd} 1110.5n 0 1250n 0 1250.5n {vdd} 1360n {vdd} 1360.5n 0 1500n 0 1500.5n {vdd} 1610n {vdd} 1610.5n 0)
rphi1 phi1_source phi1 500
vphi1b phi1b_source 0 pwl(0n 0 110n 0 110.5n {vdd} 250n {vdd} 250.5n 0 360n 0 360.5n {vdd} 500n {vdd} 500.5n 0 610n 0 610.5n {vdd} 750n {vdd} 750.5n 0 860n 0 860.5n {vdd} 1000n {vdd} 1000.5n 0 1110n 0 1110.5n {vdd} 1250n {vdd} 1250.5n 0 1360n 0 1360.5n {vdd} 1500n {vdd} 1500.5n 0 1610n 0 1610.5n {vdd})
rphi1b phi1b_source phi1_b 500
vphi1e phi1e_source 0 pwl(0n {vdd} 105n {vdd} 105.5n 0 250n 0 250.5n {vdd} 355n {vdd} 355.5n 0 500n 0 500.5n {vdd} 605n {vdd} 605.5n 0 750n 0 750.5n {vdd} 855n {vdd} 855.5n 0 1000n 0 1000.5n {vdd} 1105n {vdd} 1105.5n 0 1250n 0 1250.5n {vdd} 1355n {vdd} 1355.5n 0 1500n 0 1500.5n {vdd} 1605n {vdd} 1605.5n 0)
rphi1e phi1e_source phi1e 500
vphi1eb phi1eb_source 0 pwl(0n 0 105n 0 105.5n {vdd} 250n {vdd} 250.5n 0 355n 0 355.5n {vdd} 500n {vdd} 500.5n 0 605n 0 605.5n {vdd} 750n {vdd} 750.5n 0 855n 0 855.5n {vdd} 1000n {vdd} 1000.5n 0 1105n 0 1105.5n {vdd} 1250n {vdd} 1250.5n 0 1355n 0 1355.5n {vdd} 1500n {vdd} 1500.5n 0 1605n 0 1605.5n {vdd})
rphi1eb phi1eb_source phi1e_b 500
vphi2 phi2_source 0 pwl(0n 0 115n 0 115.5n {vdd} 245n {vdd} 245.5n 0 365n 0 365.5n {vdd} 495n {vdd} 495.5n 0 615n 0 615.5n {vdd} 745n {vdd} 745.5n 0 865n 0 865.5n {vdd} 995n {vdd} 995.5n 0 1115n 0 1115.5n {vdd} 1245n {vdd} 1245.5n 0 1365n 0 1365.5n {vdd} 1495n {vdd} 1495.5n 0 1615n 0 1615.5n {vdd})
rphi2 phi2_source phi2 500
vphi2b phi2b_source 0 pwl(0n {vdd} 115n {vdd} 115.5n 0 245n 0 245.5n {vdd} 365n {vdd} 365.5n 0 495n 0 495.5n {vdd} 615n {vdd} 615.5n 0 745n 0 745.5n {vdd} 865n {vdd} 865.5n 0 995n 0 995.5n {vdd} 1115n {vdd} 1115.5n 0 1245n 0 1245.5n {vdd} 1365n {vdd} 1365.5n 0 1495n 0 1495.5n {vdd} 1615n {vdd} 1615.5n 0)
rphi2b phi2b_source phi2_b 500
vseln3 seln3_source 0 pwl(0n 0 1115n 0 1115.5n {vdd} 1245n {vdd} 1245.5n 0 1615n 0 1615.5n {vdd})
rseln3 seln3_source seln3 500
vseln3b seln3b_source 0 pwl(0n {vdd} 1115n {vdd} 1115.5n 0 1245n 0 1245.5n {vdd} 1615n {vdd} 1615.5n 0)
rseln3b seln3b_source seln3_b 500
vsels3 sels3_source 0 pwl(0n 0 1365n 0 1365.5n {vdd} 1495n {vdd} 1495.5n 0)
rsels3 sels3_source sels3 500
vsels3b sels3b_source 0 pwl(0n {vdd} 1365n {vdd} 1365.5n 0 1495n 0 1495.5n {vdd})
rsels3b sels3b_source sels3_b 500
vseln5 seln5_source 0 pwl(0n 0 115n 0 115.5n {vdd} 245n {vdd} 245.5n 0 365n 0 365.5n {vdd} 495n {vdd} 495.5n 0 615n 0 615.5n {vdd} 745n {vdd} 745.5n 0 865n 0 865.5n {vdd} 995n {vdd} 995.5n 0)
rseln5 seln5_source seln5 500
vseln5b seln5b_source 0 pwl(0n {vdd} 115n {vdd} 115.5n 0 245n 0 245.5n {vdd} 365n {vdd} 365.5n 0 495n 0 495.5n {vdd} 615n {vdd} 615.5n 0 745n 0 745.5n {vdd} 865n {vdd} 865.5n 0 995n 0 995.5n {vdd})
rseln5b seln5b_source seln5_b 500
vclr5 clr5_source 0 pwl(0n {vdd} 100n {vdd} 100.5n 0)
rclr5 clr5_source clr5 500
vclr5b clr5b_source 0 pwl(0n 0 100n 0 100.5n {vdd})
rclr5b clr5b_source clr5_b 500
vhold hold_source 0 0
rhold hold_source hold 500
vidle idle_source 0 0
ridle idle_source idle 500
vidleb idleb_source 0 {vdd}
ridleb idleb_source idle_b 500

xota vdd 0 inp inn outp outn vcm ibias hold phi1 phi1_b phi2 phi2_b ota

* hold array, cell 3 normal in slots 4 and 6 and swapped in slot 5
xarr vdd 0 inp inn outp outn
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ seln3 seln3_b sels3 sels3_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ seln5 seln5_b idle idle_b clr5 clr5_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ idle idle_b idle idle_b idle idle_b
+ hold_array

* Sampling capacitors, driven by the bench: in slots 4 and 5 their input plates step 0.6 V
* a side at the start of phi2, with opposite signs on the two sides and in the two slots,
* which leaves 150 mV a side on cell 3 each time. In phi1 the first stage has no DC feedback
* and the operating point does not converge, so the run starts from rest and charges cell 3
* the way the sampler does.
xcsp inp csp cap_cmim w=8.11u l=8.11u m=1
xcsn inn csn cap_cmim w=8.11u l=8.11u m=1
vcsp csp_source 0 pwl(0n {0.5*vdd} 1000n {0.5*vdd} 1001n {0.5*vdd-0.3} 1115n {0.5*vdd-0.3} 1116n {0.5*vdd+0.3}
+ 1365n {0.5*vdd+0.3} 1366n {0.5*vdd-0.3} 1498n {0.5*vdd-0.3} 1499n {0.5*vdd})
vcsn csn_source 0 pwl(0n {0.5*vdd} 1000n {0.5*vdd} 1001n {0.5*vdd+0.3} 1115n {0.5*vdd+0.3} 1116n {0.5*vdd-0.3}
+ 1365n {0.5*vdd-0.3} 1366n {0.5*vdd+0.3} 1498n {0.5*vdd+0.3} 1499n {0.5*vdd})
rcsp csp_source csp 500
rcsn csn_source csn 500

* Cb at 17 LSB in positive feedback, about where the trim lands, and Cx as in the Cb bank
xcbp outp inp cap_cmim w=3.42u l=3.42u m=1
xcbn outn inn cap_cmim w=3.42u l=3.42u m=1
xcxp outp inn cap_cmim w=3.43u l=3.43u m=1
xcxn outn inp cap_cmim w=3.43u l=3.43u m=1

* input-bus reset to vcm until phi1e falls
xrpn inp phi1e vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrpp inp phi1e_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrnn inn phi1e vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp inn phi1e_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output wiring and switch junctions beyond the array
xgop outp 0 cparasitic c=50f
xgon outn 0 cparasitic c=50f

.control
save v(outp) v(outn)
tran 0.1n 1900n 0 0.1n uic
let vd = v(outp) - v(outn)
let tt = time
let npoints = length(tt)
let final = vd[npoints - 1]
let edge = 1615n
let tlast = edge
let k = 0
while k < npoints
  if tt[k] > edge and abs(vd[k] - final) > 0.6m
    let tlast = tt[k]
  end
  let k = k + 1
end
let settle = (tlast - edge) / 1n

* A step that ends far from 600 mV is no settling at all.
if abs(final - 0.6) > 0.06
  let settle = (tt[npoints - 1] - edge) / 1n
end
echo "settle_ns = $&settle"
.endc

.end
