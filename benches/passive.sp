easvdr passive output with the bias held off, at the asked input peak
.include ../spice/easvdr_core.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param fsw = 13.56e6
.param vout_start = {vdd}
.csparam vasked = {vdd}
.csparam fsw = {fsw}
.csparam rload_ohm = {rload}

vamp amp 0 dc {1.27324*vdd}
.include coil.inc
.include reservoir.inc

* The core stands alone with ready held low and no bias current, so both
* switches stay off and only the start-up devices and body junctions rectify.
xdut sw sw_sense vout pgnd vdda vdrv vss ibn_open ibp_open vss easvdr_core

.save v(acp) i(vacp) v(sw) v(out) i(vvout) i(vpgnd) i(vvdda) i(vsense)
.save v(xdut.gn) v(xdut.gp)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let first_cycles = 24
let more_cycles = 12
let block = 3
let settle_cycles = 8
let window = 10
let max_runs = 6

* EMF SEARCH ON THE SETTLED INPUT PEAK
* The same search as on the steady bench. The first guess is the fundamental of a square
* wave of the asked peak.
let runs = 0
let emf = 1.27324*vasked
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

* SETTLING AND MEASURED WINDOW
let search_end = t_end
let t_end = t_end + (settle_cycles + window)*period
delete all
stop when time > $&t_end
resume
let t_from = t_end - window*period
meas tran acp_high max v(acp) from=$&t_from to=$&t_end
meas tran acp_low min v(acp) from=$&t_from to=$&t_end
let vin = (acp_high - acp_low)/2
let window_error = vin/vasked - 1
echo window vin $&vin cycles $&t_end

* SEARCH RECORD
set record = ( $&runs $&emf $&vin $&window_error $&period $&rload_ohm $&vasked $&search_end )
set src = $curplot
setplot new
let run_count = $record[1]
let emf_last = $record[2]
let vin_last = $record[3]
let search_error = $record[4]
let cycle_period = $record[5]
let load_resistance = $record[6]
let asked_peak = $record[7]
let search_cycles = $record[8]/cycle_period
set wr_singlescale
set wr_vecnames
wrdata search.txt run_count emf_last vin_last search_error cycle_period load_resistance asked_peak search_cycles

* LAST WINDOW
setplot $src
let keep = time ge (t_end - (window + 0.5)*period)
let first = floor(length(time) - mean(keep)*length(time) + 0.5)
let last = length(time) - 1
set first_index = "$&first"
set last_index = "$&last"
setplot new
let t = {$src}.time[$first_index,$last_index]
let v_acp = {$src}.v(acp)[$first_index,$last_index]
let i_acp = {$src}.i(vacp)[$first_index,$last_index]
let v_sw = {$src}.v(sw)[$first_index,$last_index]
let v_out = {$src}.v(out)[$first_index,$last_index]
let i_vout = {$src}.i(vvout)[$first_index,$last_index]
let i_pgnd = {$src}.i(vpgnd)[$first_index,$last_index]
let i_vdda = {$src}.i(vvdda)[$first_index,$last_index]
let i_sense = {$src}.i(vsense)[$first_index,$last_index]
let v_gn = {$src}.v(xdut.gn)[$first_index,$last_index]
let v_gp = {$src}.v(xdut.gp)[$first_index,$last_index]
setscale t
wrdata steady.txt v_acp i_acp v_sw v_out i_vout i_pgnd i_vdda i_sense v_gn v_gp
.endc
.end
