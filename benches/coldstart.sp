easvdr cold start from 0 V at the asked input peak
.include ../spice/easvdr.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param fsw = 13.56e6
.param vout_start = {1.7*vdd}
.param cold_cycles = 300
.csparam cold_cycles = {cold_cycles}
.csparam vasked = {vdd}
.csparam fsw = {fsw}

vamp amp 0 dc {1.27324*vdd}
.include coil.inc
.include reservoir.inc
xdut sw sw_sense vout pgnd vdda vdrv vss easvdr

.save v(acp) v(out)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let first_cycles = 40
let more_cycles = 30
let window = 10
let max_runs = 6

* EMF SEARCH
* Each run continues from the last one's end state: the transient is paused,
* the EMF corrected in proportion to the input peak, and resumed. The first
* guess is the fundamental of a square wave of the asked peak, and each step
* is held within 10% so that the output never drops below the level at which
* the control works.
let runs = 0
let emf = 1.27324*vasked
let error = 1
let t_end = first_cycles*period
stop when time > $&t_end
tran 20p 2000u 0 100p uic
while runs < max_runs
  let runs = runs + 1
  let t_from = t_end - window*period
  meas tran acp_high max v(acp) from=$&t_from to=$&t_end
  meas tran acp_low min v(acp) from=$&t_from to=$&t_end
  let vin = (acp_high - acp_low)/2
  let error = vin/vasked - 1
  echo run $&runs emf $&emf vin $&vin
  if abs(error) < 0.01
    if runs > 1
      break
    end
  end
  if runs < max_runs
    let ratio = vasked/vin
    if ratio > 1.1
      let ratio = 1.1
    end
    if ratio < 0.9
      let ratio = 0.9
    end
    let emf = emf*ratio
    alter vamp dc = $&emf
    delete all
    let t_end = t_end + more_cycles*period
    stop when time > $&t_end
    resume
  end
end

* SEARCH RECORD
set record = ( $&runs $&emf $&vin $&error $&period $&vasked )
set src = $curplot
setplot new
let run_count = $record[1]
let emf_last = $record[2]
let vin_last = $record[3]
let search_error = $record[4]
let cycle_period = $record[5]
let asked_peak = $record[6]
set wr_singlescale
set wr_vecnames
wrdata search.txt run_count emf_last vin_last search_error cycle_period asked_peak

* COLD START
* Every capacitor starts empty and every node at 0 V, with the EMF just found.
alterparam vout_start = 0
reset
alter vamp dc = $record[2]
let t_cold = cold_cycles*period
tran 0.5n $&t_cold 0 100p uic
linearize v(out)
let v_out = v(out)
wrdata coldstart.txt v_out
.endc
.end
