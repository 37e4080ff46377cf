Integrator drift with the resonator at rest, released, every C_int code

.param cb0=1 cb1=0 cb2=0
.param trel=5u

.param vos=0
.include benches/integrator.inc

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
