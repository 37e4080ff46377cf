OTA systematic input offset, unity-gain follower at VMID

* helper as fixture where the configuration lists the OTA alone
.include cells/daerc_helper.spice

* supplies and bias
Vdd vdda 0 {vdd}
Ib vdda ib 2.5u
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 22k

* amplifier as a follower, so OUT and INN rest at VMID as in the integrator
XOTA vdda 0 ib vmid out out xm daerc_ota
XHLP vdda 0 ibh 0 vdda out vmid xm daerc_helper
Ibh vdda ibh 10u

* comparator input as the output load
XCAZ out caz sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XPRE 0 caz 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vaz vaz 0 {vdd/2}
Raz caz vaz 10k

.control
set num_threads=1
save out vmid xm xota.mir xota.tail
op
let offset_mv = 1000*(v(out) - v(vmid))
let xm_mir_mv = 1000*(v(xm) - v(xota.mir))
let xm_v = v(xm)
echo "offset_mv = $&offset_mv"
echo "xm_mir_mv = $&xm_mir_mv"
echo "xm_v = $&xm_v"
.endc
.end
