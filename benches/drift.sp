Integrator drift with the resonator at rest, released, every C_int code

.param cb0=1 cb1=0 cb2=0
.param trel=5u

* supplies and bias
Vdd vdda 0 {vdd}
Ib vdda ib 10u
Ibh vdda ibh 10u

* VMID as the thresholds block drives it, 22 kOhm Thevenin with 40 pF
XRM1 vdda vmid 0 sky130_fd_pr__res_high_po_0p35 l=47
XRM2 vmid 0 0 sky130_fd_pr__res_high_po_0p35 l=47
XCM 0 vmid sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* phi1d falls at trel and phi2 rises one clock later, as the sequencer drives them
Vphi phi1d_src 0 pwl(0 {vdd} {trel} {vdd} {trel+0.5n} 0)
Rphi phi1d_src phi1d 200
Cw_phi1d phi1d 0 10f
Vphi2 phi2_src 0 pwl(0 0 {trel+20n} 0 {trel+20.5n} {vdd})
Rphi2 phi2_src phi2 200
Cw_phi2 phi2 0 10f

XOTA vdda 0 ib vmid vg vout xm daerc_ota
XHLP vdda 0 ibh phi1d phi2 vout vmid xm daerc_helper

* C_int bank
XCINT vdda 0 vg vout vmid c0 c1 c2 daerc_cint
Vc0 c0 0 {vdd*cb0}
Vc1 c1 0 {vdd*cb1}
Vc2 c2 0 {vdd*cb2}

* front end integrating: RES_P held, sensor mode
XFE vdda 0 exc resp vg vmid test 0 phi1d 0 daerc_frontend
Vexc exc_src 0 0
Rexc exc_src exc 1k
Vtest vtest 0 {vdd/2}
Rtest vtest test 50

* reference resonator at rest
Cp vg resp 3.2p
Rm vg rm1 100k
Lm rm1 rm2 1.59
Cm rm2 resp 15.9f

* comparator input, C_AZ into the preamp gate held at its auto-zero level
XCAZ vout caz sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XPRE 0 caz 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vaz vaz 0 {vdd/2}
Raz caz vaz 10k

.control
set num_threads=1
save vout vmid vg

* slope over 100 us, from 15 us after release when the release transient has gone
let t0 = 20u
let t1 = 120u
let worst = 0
let runs = 0

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = $b0 + 2*$b1 + 4*$b2
      if code > 0
        alterparam cb0 = $b0
        alterparam cb1 = $b1
        alterparam cb2 = $b2
        reset
        tran 20n 121u 0 100n

        let v0 = -10
        let v1 = -10
        let dout = v(vout) - v(vmid)
        meas tran v0 avg dout from=19u to=21u
        meas tran v1 avg dout from=119u to=121u
        set tplot = $curplot
        setplot const
        let level0 = {$tplot}.v0
        let level1 = {$tplot}.v1
        if level0 < -9 or level1 < -9
          echo "drift: no level at code $&code"
          quit 1
        end
        * V/s is numerically uV/us
        let slope = (level1 - level0) / (t1 - t0)
        let level_mv = 1000*level0
        echo "case code $&code drift_uv_per_us $&slope level_mv $&level_mv"
        if abs(slope) > abs(worst)
          let worst = slope
        end
        let runs = runs + 1
        destroy $tplot
      end
    end
  end
end

if runs < 7
  echo "drift: only $&runs of 7 codes measured"
  quit 1
end
echo "drift_uv_per_us = $&worst"
.endc
.end
