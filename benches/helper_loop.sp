Helper precharge loop gain, Tian's method, every C_int code, and the VOUT step at release

.param cb0=1 cb1=0 cb2=0

* supplies and bias
Vdd vdda 0 {vdd}
Ib vdda ib 2.5u

* helper bias from a PMOS mirror output, as the bias tree gives it, so that the
* branch really stops when the helper opens it outside phi1d
Ibr bhr 0 10u
XPBR bhr bhr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO ibh bhr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VMID as the thresholds block drives it, 22 kOhm Thevenin with 40 pF
XRM1 vdda vmid 0 sky130_fd_pr__res_high_po_0p35 l=47
XRM2 vmid 0 0 sky130_fd_pr__res_high_po_0p35 l=47
XCM 0 vmid sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* phi1d high: helper on, clamp on; phi2 is its non-overlapping complement
Vphi phi_src 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
Rphi phi_src phi1d 100
Vphi2 phi2_src 0 pwl(0 0 2.12u 0 2.22u {vdd})
Rphi2 phi2_src phi2 100

XOTA vdda 0 ib vmid vg vout xm daerc_ota
XHLP vdda 0 ibh phi1d phi2 hin vmid xm daerc_helper

* Tian probe between VOUT and the helper input
Vprb hin vout dc 0 ac 0
Iprb 0 vout dc 0 ac 0

* C_int bank
XCINT vdda 0 vg vout vmid c0 c1 c2 daerc_cint
Vc0 c0 0 {vdd*cb0}
Vc1 c1 0 {vdd*cb1}
Vc2 c2 0 {vdd*cb2}

* front end after phi1: clamp on in phi1d, RES_P held
* The front end is not drawn, so the deck brings its schematic as part of the fixture.
.include cells/daerc_frontend.spice
XFE vdda 0 exc resp vg vmid test 0 phi1d 0 daerc_frontend
Vexc exc_src 0 0
Rexc exc_src exc 1k
Vtest vtest 0 {vdd/2}
Rtest vtest test 50

* resonator at rest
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
save vg hin vout vmid vprb#branch
let pm_min = 1000
let fc_min = 1e15
let fc_max = 0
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

        * voltage injection
        alter @vprb[acmag] = 1
        alter @iprb[acmag] = 0
        ac dec 40 1k 3g
        let tv = -v(vout)/v(hin)
        set vplot = $curplot

        * current injection
        alter @vprb[acmag] = 0
        alter @iprb[acmag] = 1
        ac dec 40 1k 3g
        set iplot = $curplot
        let ir = -i(vprb)
        let ti = (1 - ir)/ir
        let tvv = {$vplot}.tv
        let tl = (tvv*ti - 1)/(2 + tvv + ti)
        let tmag = mag(tl)
        let tph = 180/pi*cph(tl)
        let fc = -1
        let phc = -1000
        meas ac fc when tmag=1 fall=1
        meas ac phc find tph at=fc

        * a failed measure keeps the sentinel set above
        setplot const
        let fcx = {$iplot}.fc
        let phx = {$iplot}.phc
        if fcx < 0
          echo "helper_loop: no crossover at code $&code"
          quit 1
        end
        if phx < -999
          echo "helper_loop: no phase at code $&code"
          quit 1
        end

        * phase taken modulo 360 into (-360, 0]
        let phx = phx - 360*floor(phx/360)
        if phx > 0
          let phx = phx - 360
        end
        let pm = 180 + phx
        echo "case code $&code fc_hz $&fcx pm $&pm"
        if pm < pm_min
          let pm_min = pm
        end
        if fcx < fc_min
          let fc_min = fcx
        end
        if fcx > fc_max
          let fc_max = fcx
        end
        let runs = runs + 1
        destroy $vplot
        destroy $iplot
      end
    end
  end
end

if runs < 7
  echo "helper_loop: only $&runs of 7 codes measured"
  quit 1
end

* release at code 1, where the release step is largest
alterparam cb0 = 1
alterparam cb1 = 0
alterparam cb2 = 0
reset
tran 1n 3u
let vpre = -10
let vpost = -10
meas tran vpre avg v(vout) from=1.8u to=2u
meas tran vpost avg v(vout) from=2.8u to=3u
set tplot = $curplot
setplot const
let vpre = {$tplot}.vpre
let vpost = {$tplot}.vpost
if vpre < -9
  echo "helper_loop: no VOUT before release"
  quit 1
end
if vpost < -9
  echo "helper_loop: no VOUT after release"
  quit 1
end

let fc_min_mhz = fc_min/1e6
let fc_max_mhz = fc_max/1e6
let vout_step_mv = 1000*(vpost - vpre)
echo "pm_deg = $&pm_min"
echo "ugf_mhz = $&fc_min_mhz"
echo "ugf_max_mhz = $&fc_max_mhz"
echo "vout_step_mv = $&vout_step_mv"
.endc
.end
