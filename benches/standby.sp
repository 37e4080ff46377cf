DAERC standby current, analog core asleep with the bench sink connected

* supply through the board's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdda 1
VSSA vssa 0 0

* bench bias sink, an NMOS mirror with its own reference
Iref 0 nref 10u
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AON falls from the idle state at 20 us, as it does after DONE, so that every floating
* node starts from its working level rather than from an operating point solved asleep.
* The sleep lasts 50 ms: a floating node of the comparator took 9 ms to flip COMP at ff_hot.
.param t_aon = 20u
.csparam aon_fall = {t_aon}
Vaon aon_src 0 pwl(0 {vdd} {t_aon} {vdd} {t_aon+0.5n} 0)
Raon aon_src aon 200
Cw_aon aon 0 10f

* idle phases: phi1d high, every other phase low, HOLD low, TAP 0, sensor mode, code 1
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rphi1d high_src phi1d 200
Rphi1 low_src phi1 200
Rphi2 low_src phi2 200
Rphiaz low_src phiaz 200
Rphiaz2 low_src phiaz2 200
Rhold low_src hold 200
Rtap0 low_src tap0 200
Rtap1 low_src tap1 200
Rtmode low_src tmode 1k
Rcint0 high_src cint0 1k
Rcint1 low_src cint1 1k
Rcint2 low_src cint2 1k
Rexc low_src exc 1k
Rtest test 0 1k

* resonator at rest
Rm res_p rm_l 100k
Lm rm_l lm_c 1.59
Cm lm_c res_n 15.9f
Cp res_p res_n 3.2p

* analog core
.include cells/daerc_integrator.spice
.include cells/daerc_core.spice
XCORE vdda vssa ibias aon hold exc res_p res_n test phi1 phi1d phi2 phiaz phiaz2
+ tap0 tap1 tmode cint0 cint1 cint2 comp vout vmid daerc_core
Ccomp comp vssa 5f

.option method=gear

.control
set num_threads=1
save vsup vsup#branch aon vmid vout comp xcore.xcmp.a xcore.xcmp.g2 xcore.xcmp.d2 xcore.xcmp.d3
tran 100n 50.02m 0 5u

let t_end = 50.02m
let half = 0.5*v(vsup)[0]
let supply_ua = -1e6*i(vsup)

* COMP edges from 1 us after AON falls, where a forced level has had its one edge
let n = length(time)
let above = v(comp) gt half
let counted = time gt (aon_fall + 1u)
let change = above[1,n-1] - above[0,n-2]
let edges_in = change*change*counted[1,n-1]
let comp_edges = mean(edges_in)*length(edges_in)
echo "comp_edges_asleep = $&comp_edges"

* worst VDDA current once the core has wound down, against the level after the sleep
let early = 0
let late = 0
let peak = 0
meas tran peak max supply_ua from=1m to=t_end
meas tran early avg i(vsup) from=48.02m to=49.02m
meas tran late avg i(vsup) from=49.02m to=t_end
let early_ua = -1e6*early
let late_ua = -1e6*late
echo "standby_peak_ua = $&peak"
if early_ua <= 0 or late_ua <= 0
  echo "standby: no VDDA current measured"
  quit 1
end
if abs(late_ua - early_ua) > 0.05*late_ua + 0.01
  echo "standby: VDDA current still moving, $&early_ua then $&late_ua uA"
  quit 1
end

let vmid_end = 0
meas tran vmid_end find v(vmid) at=t_end
echo "vmid_asleep_v = $&vmid_end"
echo "standby_ua = $&late_ua"
.endc
.end
