* duclna kick bench: ring after a current impulse into the bare mixer loads
* ---------------------------------------------------------------------------
* kick.sp  ring after kicks into the bare loads
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.param kick_at=1n kick_sign=1
.include benches/fixture.inc
.include benches/source.inc

* 10 fC into each output: about 40 mV on 250 fF
Ikp 0 mixp DC 0 PWL(0 0 {kick_at} 0 {kick_at+10p} 1m {kick_at+20p} 0)
Ikn 0 mixn DC 0 PWL(0 0 {kick_at} 0 {kick_at+10p} {kick_sign*1m} {kick_at+20p} 0)

.control
set num_threads=1
.include benches/trim_select.inc

* ring ratio: largest swing 3.5-4.5 ns after the kick over the first 0.5 ns
* grid 2 ps from 0.5 ns: index 250 is the kick, 2000 is 4.5 ns
* runs: differential then common mode, at coupling 0.6 then 0.3
let kick_k = 0
while kick_k < 4
  if kick_k = 0
    alterparam kick_sign = -1
    alterparam kload = 0.6
  end
  if kick_k = 1
    alterparam kick_sign = 1
    alterparam kload = 0.6
  end
  if kick_k = 2
    alterparam kick_sign = -1
    alterparam kload = 0.3
  end
  if kick_k = 3
    alterparam kick_sign = 1
    alterparam kload = 0.3
  end
  reset
  save v(mixp) v(mixn)
  tran 2p 6.5n 0.5n
  linearize v(mixp) v(mixn)
  if kick_k = 0 or kick_k = 2
    let ring = v(mixp) - v(mixn)
  else
    let ring = (v(mixp) + v(mixn)) / 2
  end
  let ring_base = mean(ring[50, 225])
  let ring_dev = abs(ring - ring_base)
  let ring_early = vecmax(ring_dev[250, 500])
  let ring_late = vecmax(ring_dev[2000, 2500])
  let ring_ratio = ring_late / ring_early
  if kick_k = 0
    set ring_dm = $&ring_ratio
  end
  if kick_k = 1
    set ring_cm = $&ring_ratio
  end
  if kick_k = 2
    set ring_dm_k03 = $&ring_ratio
  end
  if kick_k = 3
    set ring_cm_k03 = $&ring_ratio
  end
  destroy all
  let kick_k = kick_k + 1
end
echo "ring_ratio_dm = $ring_dm"
echo "ring_ratio_cm = $ring_cm"
echo "ring_ratio_dm_k03 = $ring_dm_k03"
echo "ring_ratio_cm_k03 = $ring_cm_k03"
echo "trim_code = $&trim_code"
.endc
.end
