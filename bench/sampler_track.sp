krabalunfront sampler track bench
* ==============================================================================
* sampler_track.sp   bandwidth of the tracking switch into its hold cap
* ==============================================================================

.param level=0.5

vdd   vdd   0     {vdd}

* both samplers fed through 50 Ohm, held in track
vin   in    0     dc {level*vdd} ac 1
rsp   in    outp  50
rsn   in    outn  50
.include samplers.sp

.control
set num_threads=1

* H over OUT leaves out the source, so the pole is the switch's on
* resistance into the hold capacitance. It is found with OUT at a quarter and
* at half of the supply, the outputs' common mode lying near half.
let least = 1e30
foreach level 0.25 0.5
  alterparam level = $level
  reset
  ac dec 100 100e6 100e9
  let ratio = db(v(xsp.h)/v(outp))
  let f3db = -1
  meas ac f3db when ratio=-3.0103 fall=1
  if f3db < 0
    echo error: no -3 dB point with OUT at $level of the supply
    let least = -1
  else
    let bandwidth = f3db/1e9
    echo bw_ghz = $&bandwidth
    if bandwidth < least
      let least = bandwidth
    end
  end
end
if least > 0
  echo switch_bw_ghz = $&least
end
.endc
.end
