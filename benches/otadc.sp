OTA differential DC gain, the OTA cell alone
* IBIAS takes the trimmed bias's target current. The output common mode is held at VCM by a DC fixture in
* place of the switched-capacitor CMFB, which has no DC path; the fixture's 1e12 H is open at AC.

VDD vdd 0 {vdd}
IB vdd ib 10u
XOTA inp inn outp outn cmc cmref ib vdd 0 ota

* inputs at VCMI, VDD/3
VIC vic 0 {vdd/3}
VIP inp vic dc 0 ac 0.5
VIN inn vic dc 0 ac 0.5 180

* common-mode fixture
LCM cmc cmcx 1e12
ECM cmcx 0 vol='v(cmref) + (v(outp) + v(outn)) / 2 - 1.5'

* the integrator's feedback and CMFB capacitors as the output load, 0.5 pF and 60 fF a side
COP outp 0 0.56p
CON outn 0 0.56p

.control
set num_threads=1
op
let i_ota_ua = -i(VDD) * 1e6
let cm_out_v = (v(outp) + v(outn)) / 2
let cmc_v = v(cmc)
let cmref_v = v(cmref)
let ibias_v = v(ib)
echo "i_ota_ua = $&i_ota_ua"
echo "cm_out_v = $&cm_out_v"
echo "cmc_v = $&cmc_v"
echo "cmref_v = $&cmref_v"
echo "ibias_node_v = $&ibias_v"
ac dec 10 1 1g
let adm = db(v(outp) - v(outn))
meas ac gain_db find adm at=10
let mag = mag(v(outp) - v(outn))
meas ac funity when mag=1 fall=1
let funity_mhz = funity / 1e6
echo "funity_mhz = $&funity_mhz"
.endc
.end
