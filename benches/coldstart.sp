easvdr cold start from 0 V at the asked input peak
.include ../spice/easvdr.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param fsw = 13.56e6
.param vout_start = {1.78*vdd}
.param ctune_start = {-0.8*vdd}
.param cold_cycles = 300
.param settle_cycles = 20
.param off_cycles = 40
.param return_cycles = 260
.param return_held = 60
.csparam cold_cycles = {cold_cycles}
.csparam settle_cycles = {settle_cycles}
.csparam off_cycles = {off_cycles}
.csparam return_cycles = {return_cycles}
.csparam return_held = {return_held}
.csparam vasked = {vdd}
.csparam fsw = {fsw}

vamp amp 0 dc {1.18*vdd}
.include coil.inc
.include reservoir.inc

* START NEAR THE STEADY STATE
* Only the search starts here. The tuning capacitor is set through .ic because coil.inc is
* shared with the other benches.
.ic v(coil_c)={ctune_start}
xdut sw sw_sense vout pgnd vdda vdrv vss easvdr

.save v(acp) v(out)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let first_cycles = 22
let more_cycles = 9
let block = 3
let max_runs = 3

* EMF SEARCH ON THE SETTLED INPUT PEAK
* As on the steady bench, with shorter runs. There is no measured window, so the search
* error is the extrapolated one of the last run.
let runs = 0
let emf = 1.18*vasked
let error = 1
let t_end = first_cycles*period
stop when time > $&t_end
tran 20p 2000u 0 250p uic
while runs < max_runs
  let runs = runs + 1

  * block means
  let t_a = t_end - 3*block*period
  let t_b = t_end - 2*block*period
  let t_c = t_end - block*period
  meas tran block_a avg v(out) from=$&t_a to=$&t_b
  meas tran block_b avg v(out) from=$&t_b to=$&t_c
  meas tran block_c avg v(out) from=$&t_c to=$&t_end

  * median of the last block's cycle peaks
  let peaks = vector(block)
  let cycle = 0
  while cycle < block
    let t_from = t_c + cycle*period
    let t_to = t_from + period
    meas tran cycle_high max v(acp) from=$&t_from to=$&t_to
    meas tran cycle_low min v(acp) from=$&t_from to=$&t_to
    let peaks[cycle] = (cycle_high - cycle_low)/2
    let cycle = cycle + 1
  end
  let vin_block = 3*mean(peaks) - vecmax(peaks) - vecmin(peaks)

  let rise_b = block_b - block_a
  let rise_c = block_c - block_b
  let vout_settled = block_c
  if rise_b*rise_c > 0
    if abs(rise_c) < 0.8*abs(rise_b)
      let vout_settled = block_c - rise_c*rise_c/(rise_c - rise_b)
    end
  end
  let settled = vin_block*vout_settled/block_c
  let error = settled/vasked - 1
  echo search run $&runs emf $&emf settled $&settled last $&block_c
  if abs(error) < 0.004
    break
  end

  * next EMF
  if runs < max_runs
    let step = emf*(vasked/settled - 1)
    if abs(step) > 0.1*emf
      let step = 0.1*emf*step/abs(step)
    end
    let emf = emf + step
    alter vamp dc = $&emf
    delete all
    let t_end = t_end + more_cycles*period
    stop when time > $&t_end
    resume
  end
end

* SEARCH RECORD
set record = ( $&runs $&emf $&settled $&error $&period $&vasked $&t_end )
set src = $curplot
setplot new
let run_count = $record[1]
let emf_last = $record[2]
let vin_last = $record[3]
let search_error = $record[4]
let cycle_period = $record[5]
let asked_peak = $record[6]
let search_cycles = $record[7]/cycle_period
set wr_singlescale
set wr_vecnames
wrdata search.txt run_count emf_last vin_last search_error cycle_period asked_peak search_cycles

* COLD START
* Every capacitor starts empty and every node at 0 V, with the EMF just found.
alterparam vout_start = 0
alterparam ctune_start = 0
reset
alter vamp dc = $record[2]
let t_cold = cold_cycles*period
let t_last = (cold_cycles + settle_cycles + off_cycles + return_cycles)*period
stop when time > $&t_cold
tran 0.5n $&t_last 0 250p uic

* The tran's plot is new, so the times are set again in it.
let t_cold = cold_cycles*period
let t_off = t_cold + settle_cycles*period
let t_on = t_off + off_cycles*period

* EMF FOR THE RETURN
* The short search can end a few percent off, so the input peak of the settled cold start sets
* the EMF for the rest of the run, which settles at it for settle_cycles before the field goes.
let peaks = vector(10)
let cycle = 0
while cycle < 10
  let t_from = t_cold - (10 - cycle)*period
  let t_to = t_from + period
  meas tran cycle_high max v(acp) from=$&t_from to=$&t_to
  meas tran cycle_low min v(acp) from=$&t_from to=$&t_to
  let peaks[cycle] = (cycle_high - cycle_low)/2
  let cycle = cycle + 1
end
let emf_return = $record[2]*vasked/mean(peaks)
if abs(emf_return/$record[2] - 1) > 0.1
  let emf_return = $record[2]*(1 + 0.1*(emf_return/$record[2] - 1)/abs(emf_return/$record[2] - 1))
end
alter vamp dc = $&emf_return
set return_emf = "$&emf_return"
delete all
stop when time > $&t_off
resume
let cycle = 0
while cycle < 10
  let t_from = t_off - (10 - cycle)*period
  let t_to = t_from + period
  meas tran cycle_high max v(acp) from=$&t_from to=$&t_to
  meas tran cycle_low min v(acp) from=$&t_from to=$&t_to
  let peaks[cycle] = (cycle_high - cycle_low)/2
  let cycle = cycle + 1
end
let vin_before = mean(peaks)
set before_off = "$&vin_before"

* LOSS OF FIELD
* The EMF stops for off_cycles and comes back at the same amplitude. The run after the return
* goes on in blocks of ten cycles until the cycle means have held 1.5 times the asked peak for
* return_held cycles, or up to return_cycles. The run can end paused, so the waveform is written
* at the simulator's own time points; linearize would stretch it to the tran's end time.
alter vamp dc = 0
delete all
stop when time > $&t_on
resume
alter vamp dc = $return_emf
let held = 0
let cycles_back = 0
while cycles_back < return_cycles
  let t_block = t_on + (cycles_back + 10)*period
  delete all
  stop when time > $&t_block
  resume
  let cycle = 0
  while cycle < 10
    let t_from = t_on + (cycles_back + cycle)*period
    let t_to = t_from + period
    meas tran cycle_mean avg v(out) from=$&t_from to=$&t_to
    if cycle_mean ge 1.5*vasked
      let held = held + 1
    else
      let held = 0
    end
    let cycle = cycle + 1
  end
  let cycles_back = cycles_back + 10
  if held ge return_held
    break
  end
end
echo field back for $&cycles_back cycles, output held for $&held

let v_out = v(out)
wrdata coldstart.txt v_out
set field = ( $&cycles_back $return_emf $before_off )
setplot new
let cold = cold_cycles
let settle = settle_cycles
let off = off_cycles
let back = $field[1]
let emf_return = $field[2]
let vin_before = $field[3]
wrdata field.txt cold settle off back emf_return vin_before
.endc
.end
