easvdr steady state at the asked input peak
.include ../spice/easvdr.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param fsw = 13.56e6
.param vout_start = {1.7*vdd}
.csparam vasked = {vdd}
.csparam fsw = {fsw}
.csparam rload_ohm = {rload}

vamp amp 0 dc {1.27324*vdd}
.include coil.inc
.include reservoir.inc
xdut sw sw_sense vout pgnd vdda vdrv vss easvdr

.save v(acp) i(vacp) v(sw) v(out) i(vvout) i(vpgnd) i(vvdda) i(vsense)
.save v(xdut.xcore.gn) v(xdut.xcore.gp)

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
set record = ( $&runs $&emf $&vin $&error $&period $&rload_ohm $&vasked )
set src = $curplot
setplot new
let run_count = $record[1]
let emf_last = $record[2]
let vin_last = $record[3]
let search_error = $record[4]
let cycle_period = $record[5]
let load_resistance = $record[6]
let asked_peak = $record[7]
set wr_singlescale
set wr_vecnames
wrdata search.txt run_count emf_last vin_last search_error cycle_period load_resistance asked_peak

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
let v_gn = {$src}.v(xdut.xcore.gn)[$first_index,$last_index]
let v_gp = {$src}.v(xdut.xcore.gp)[$first_index,$last_index]
setscale t
wrdata steady.txt v_acp i_acp v_sw v_out i_vout i_pgnd i_vdda i_sense v_gn v_gp
.endc
.end
