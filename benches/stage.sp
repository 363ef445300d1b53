* benlat beta stage: the loop of bl_beta's OTA in its reset phase, code -64
.include ../cells/bl_beta.sp
.include ../cells/bl_bias.sp

* The reset phase is the worst: the OTA is in unity feedback through its reset switch, and
* at code -64 the whole gamma array hangs on the summing node. With the clock held early in
* phi2, V drives the array's bottom plates and vref reaches only the OTA's input. The OTA
* amplifies v(vref) - v(x) and the loop returns v(x), so the loop gain is
* T = v(x)/(v(vref) - v(x)), closed at DC through the switch.
Xstage v q g b0 b1 b2 b3 b4 b5 b6 p1 p1b p2 p2b p2r vref nbias pbias ncas pcas vdd 0 bl_beta
Xbias nbias pbias ncas pcas vdd 0 bl_bias

Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 2
Vref vrefs 0 {vdd/2} AC 1
Rref vrefs vref 20

* V and Q as their stages drive them, held at vref
Vstages vstage 0 {vdd/2}
Rv vstage v 1k
Rq vstage q 1k

* phases held in phi2 with G's reset closed, code -64 (b6 high)
Vhigh highs 0 {vdd}
Vlow lows 0 0
Rp2 highs p2 1k
Rp2r highs p2r 1k
Rp1b highs p1b 1k
Rb6 highs b6 1k
Rp1 lows p1 1k
Rp2b lows p2b 1k
Rb5 lows b5 1k
Rb4 lows b4 1k
Rb3 lows b3 1k
Rb2 lows b2 1k
Rb1 lows b1 1k
Rb0 lows b0 1k

* g's next stages in phi2: the off switches of Q's and S's 2G branches
XLg g 0 cap_cmim w=4u l=4u

.ac dec 20 1e-3 2g

.control
run
let t = v(xstage.x)/(v(vref) - v(xstage.x))
let tdb = db(t)
let tph = 180/pi*cph(t)
let a = tdb[0]
echo "gain_db = $&a"
meas ac ugf when tdb=0 fall=1
meas ac lag find tph at=$&ugf
let pm = 180 + lag - 360*floor((lag + 360)/360)
echo "pm_deg = $&pm"
.endc
.end
