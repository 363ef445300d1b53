* benlat top: the carrier selection of the IP, whose register loads its codes after reset
* the including deck gives the code levels (beta = 0, alpha = 0.75, at vddd), the maximum
* time step, rst_n's release, ld's rise, the window twin to twend and the stop
.include top_bench.sp
.include carrier_tones.sp

.control
set wr_singlescale
set wr_vecnames
save v(xtop.p1) v(xtop.p2) vband vnotch vin vref vsupply i(Vsupply) vdigital i(Vdigital)
* The run pauses every 20 us of simulated time to write its progress for make demo to
* progress.txt; ngspice in batch mode prints none of its own, and holds back what it prints
* into a pipe. A pause adds a few time points, no more. A run that stops on its time step
* before a pause is not resumed: resumed, it crawled on at the step where it stopped.
let going = 1
stop when time > 20u
run
let now = time[length(time) - 1]
echo progress: simulated $&now s > progress.txt
if now < 19.99u
  let going = 0
end
if going
  delete all
  stop when time > 40u
  resume
end
let now = time[length(time) - 1]
echo progress: simulated $&now s >> progress.txt
if now < 39.99u
  let going = 0
end
if going
  delete all
  stop when time > 60u
  resume
end
let now = time[length(time) - 1]
echo progress: simulated $&now s >> progress.txt
if now < 59.99u
  let going = 0
end
if going
  delete all
  stop when time > 80u
  resume
end
let now = time[length(time) - 1]
echo progress: simulated $&now s >> progress.txt
if now < 79.99u
  let going = 0
end
if going
  delete all
  stop when time > 100u
  resume
end
let now = time[length(time) - 1]
echo progress: simulated $&now s >> progress.txt
if now < 99.99u
  let going = 0
end
if going
  delete all
  resume
end
meas tran supply_a avg i(Vsupply) from=$&twin to=$&twend
meas tran supply_v avg v(vsupply) from=$&twin to=$&twend
meas tran digital_a avg i(Vdigital) from=$&twin to=$&twend
meas tran digital_v avg v(vdigital) from=$&twin to=$&twend
echo $&twin > window.txt
let p1 = v(xtop.p1)
let p2 = v(xtop.p2)
wrdata wave.txt p1 p2 vband vnotch vin vref
let power_mw = -(supply_a * supply_v + digital_a * digital_v) * 1e3
print power_mw
.endc

