DAERC bias tree start-up from EN and from a VDDA ramp

* event 1: VDDA up, EN rises at 2 us
vdda1 vdda1 0 {vdd}
ven en1_src 0 pwl(0 0 2u 0 2.001u {vdd})
ren en1_src en1 1k
iref1 0 nref1 10u
xnref1 nref1 nref1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsink1 ibias1 nref1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias1 vdda1 0 ibias1 en1 ota1 hlp1 cmp1 thr1 daerc_bias
vm_ota1 ota1 d_ota1 0
vm_hlp1 hlp1 d_hlp1 0
vm_cmp1 cmp1 d_cmp1 0
* receiving diodes as in the comparator
xd_ota1 d_ota1 d_ota1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_hlp1 d_hlp1 d_hlp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_cmp1 d_cmp1 d_cmp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* event 2: VDDA ramps from 0 at 2 us, in 10 us, with EN tied high; the bench sink has its own supply
vdda2 vdda2 0 pwl(0 0 2u 0 12u {vdd})
ren2 vdda2 en2 1k
iref2 0 nref2 10u
xnref2 nref2 nref2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsink2 ibias2 nref2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 vdda2 0 ibias2 en2 ota2 hlp2 cmp2 thr2 daerc_bias
vm_ota2 ota2 d_ota2 0
vm_hlp2 hlp2 d_hlp2 0
vm_cmp2 cmp2 d_cmp2 0
xd_ota2 d_ota2 d_ota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_hlp2 d_hlp2 d_hlp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_cmp2 d_cmp2 d_cmp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vm_ota1) i(vm_hlp1) i(vm_cmp1) i(vm_ota2) i(vm_hlp2) i(vm_cmp2) v(vdda2)

.control
set num_threads=1
tran 5n 40u 0 20n
let worst = -1
let off = -1
meas tran off find i(vm_ota1) at=1.9u
let t_en = 2u
let t_supply = -1
let supply_final = v(vdda2)[length(v(vdda2)) - 1]
let supply_target = 0.95*supply_final
meas tran t_supply when v(vdda2)=supply_target rise=1
if t_supply < 0
  echo "startup: VDDA never reaches 95%"
  quit 1
end
let supply_us = 1e6*t_supply
echo "supply_95_us = $&supply_us"

* event 1 counts from EN, event 2 from VDDA at 95%
let t_ref_1 = t_en
let t_ref_2 = t_supply
foreach event 1 2
  foreach block ota hlp cmp
    set branch = vm_$block$event
    let final = -1
    let t95 = -1
    meas tran final avg i($branch) from=35u to=40u
    if final < 5u
      echo "startup: $branch settles at $&final A"
      quit 1
    end
    let target = 0.95*final
    meas tran t95 when i($branch)=target cross=last
    if t95 < 0
      echo "startup: $branch never reaches 95%"
      quit 1
    end
    let delay = t95 - t_ref_$event
    let curr = 1e6*final
    let delay_us = 1e6*delay
    echo "$branch final current $&curr uA, 95% after $&delay_us us"
    if delay > worst
      let worst = delay
    end
  end
end
let worst_us = 1e6*worst
let off_ua = 1e6*off
echo "off_current_ua = $&off_ua"
echo "time_us = $&worst_us"
.endc
.end
