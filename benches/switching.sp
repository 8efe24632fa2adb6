easvdr switch timing with the output held
.include ../spice/easvdr.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param vheld = {1.7*vdd}
.param fsw = 13.56e6
.param vout_start = {vheld}
.csparam vout_held = {vheld}
.csparam rload_ohm = {rload}
.csparam fsw = {fsw}

vamp amp 0 dc {1.16*vheld/1.7}
.include coil.inc
xdut sw sw_sense vout pgnd vdda vdrv vss easvdr

* HELD OUTPUT
* A supply behind the reservoir's ESR, so CF settles within a few cycles. It
* ramps up from the passive level over the first cycles, because a tank that
* starts from rest against the full output never rings up.
rres_esr out held 50m
vheld held 0 pwl(0 {vdd} {3/fsw} {vout_start})

.save v(acp) i(vacp) v(sw) v(out) i(vvout) i(vpgnd) i(vvdrv)
.save v(xdut.xcore.gn) v(xdut.xcore.gp)
.save v(xdut.xcore.xon_n.hold) v(xdut.xcore.xon_p.hold)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let first_cycles = 16
let more_cycles = 10
let block = 3
let settle_cycles = 24
let window = 20
let max_runs = 5
let target = vout_held/rload_ohm
let knee = 2*vout_held/pi

* EMF SEARCH ON THE SETTLED OUTPUT CURRENT
* The output current error falls by about a third each cycle after an EMF step, so
* the settled current is extrapolated from the means of the last three blocks
* of a run (Aitken). A block is three cycles because the switching can fall
* into a pattern that repeats every three cycles. The current grows about as
* the EMF's excess over the fundamental of the sw square wave (knee), which
* gives the first step. Later steps are a secant on the settled currents.
let runs = 0
let emf = 1.16*vout_held/1.7
let emf_prev = 0
let settled_prev = 0
let error = 1
let t_end = first_cycles*period
stop when time > $&t_end
tran 10p 2000u 0 50p uic
while runs < max_runs
  let runs = runs + 1

  * block means
  let t_a = t_end - 3*block*period
  let t_b = t_end - 2*block*period
  let t_c = t_end - block*period
  meas tran block_a avg i(vvout) from=$&t_a to=$&t_b
  meas tran block_b avg i(vvout) from=$&t_b to=$&t_c
  meas tran block_c avg i(vvout) from=$&t_c to=$&t_end
  let rise_b = block_b - block_a
  let rise_c = block_c - block_b
  let settled = block_c
  if rise_b*rise_c > 0
    if abs(rise_c) < 0.8*abs(rise_b)
      let settled = block_c - rise_c*rise_c/(rise_c - rise_b)
    end
  end
  let error = settled/target - 1
  echo search run $&runs emf $&emf settled $&settled last $&block_c
  if abs(error) < 0.01
    break
  end

  * next EMF
  if runs < max_runs
    let step = 0.02*emf*(target - settled)/abs(target - settled)
    if emf > 1.02*knee
      if settled > 0
        let step = (target - settled)*(emf - knee)/settled
      end
    end
    if runs > 1
      let slope = (settled - settled_prev)/(emf - emf_prev)
      if slope > 0
        let step = (target - settled)/slope
      end
    end
    if abs(step) > 0.08*emf
      let step = 0.08*emf*step/abs(step)
    end
    let emf_prev = emf
    let settled_prev = settled
    let emf = emf + step
    alter vamp dc = $&emf
    delete all
    let t_end = t_end + more_cycles*period
    stop when time > $&t_end
    resume
  end
end

* SETTLING AND MEASURED WINDOW
* The landing loops move about 25 ps a cycle from their early end, so they get
* more cycles before the window than the search leaves them.
let search_end = t_end
let t_end = t_end + (settle_cycles + window)*period
delete all
stop when time > $&t_end
resume
let t_from = t_end - window*period
meas tran window_current avg i(vvout) from=$&t_from to=$&t_end
let window_error = window_current/target - 1

* SEARCH RECORD
set record = ( $&runs $&emf $&window_error $&period $&target $&search_end )
set src = $curplot
setplot new
let run_count = $record[1]
let emf_last = $record[2]
let search_error = $record[3]
let cycle_period = $record[4]
let target_current = $record[5]
let search_cycles = $record[6]/cycle_period
set wr_singlescale
set wr_vecnames
wrdata search.txt run_count emf_last search_error cycle_period target_current search_cycles

* WAVEFORM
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
let i_vdrv = {$src}.i(vvdrv)[$first_index,$last_index]
let v_gn = {$src}.v(xdut.xcore.gn)[$first_index,$last_index]
let v_gp = {$src}.v(xdut.xcore.gp)[$first_index,$last_index]
let v_hold_n = {$src}.v(xdut.xcore.xon_n.hold)[$first_index,$last_index]
let v_hold_p = {$src}.v(xdut.xcore.xon_p.hold)[$first_index,$last_index]
setscale t
wrdata switching.txt v_acp i_acp v_sw v_out i_vout i_pgnd i_vdrv v_gn v_gp v_hold_n v_hold_p
.endc
.end
