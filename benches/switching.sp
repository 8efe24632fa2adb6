easvdr switch timing with the output held at its nominal value
.include ../spice/easvdr.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param fsw = 13.56e6
.param vout_start = {1.7*vdd}
.csparam vasked = {vdd}
.csparam vheld = {1.7*vdd}
.csparam rload_ohm = {rload}
.csparam fsw = {fsw}

vamp amp 0 dc {1.16*vdd}
.include coil.inc
xdut sw sw_sense vout pgnd vdda vdrv vss easvdr

* HELD OUTPUT
* A supply behind the reservoir's ESR, so the tank and CF settle within a few
* cycles. It ramps up from the passive level over the first cycles, because a
* tank that starts from rest against the full output never rings up.
rres_esr out held 50m
vheld held 0 pwl(0 {vdd} {3/fsw} {vout_start})

.save v(acp) i(vacp) v(sw) v(out) i(vvout) i(vpgnd) i(vvdrv)
.save v(xdut.xcore.gn) v(xdut.xcore.gp)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let first_cycles = 10
let more_cycles = 4
let window = 3
let max_runs = 9
let target = vheld/rload_ohm

* EMF SEARCH ON THE OUTPUT CURRENT
* The current rises steeply with the EMF once the EMF passes the square wave's
* fundamental, so the search is a secant on the last two runs, each step
* limited to 4%. Each run continues from the last one's end state.
let runs = 0
let emf = 1.16*vasked
let emf_prev = 0
let iout_prev = 0
let error = 1
let t_end = first_cycles*period
stop when time > $&t_end
tran 10p 2000u 0 50p uic
while runs < max_runs
  let runs = runs + 1
  let t_from = t_end - window*period
  meas tran iout avg i(vvout) from=$&t_from to=$&t_end
  let error = iout/target - 1
  echo run $&runs emf $&emf iout $&iout
  if abs(error) < 0.02
    if runs > 1
      break
    end
  end
  if runs < max_runs
    let step = 0.02*emf
    if runs > 1
      if abs(iout - iout_prev) > 1e-6
        let step = (target - iout)*(emf - emf_prev)/(iout - iout_prev)
      end
    end
    if iout > target
      let step = -abs(step)
    else
      let step = abs(step)
    end
    if abs(step) > 0.04*emf
      let step = 0.04*emf*step/abs(step)
    end
    let emf_prev = emf
    let iout_prev = iout
    let emf = emf + step
    alter vamp dc = $&emf
    delete all
    let t_end = t_end + more_cycles*period
    stop when time > $&t_end
    resume
  end
end

* SEARCH RECORD
set record = ( $&runs $&emf $&error $&period $&target )
set src = $curplot
setplot new
let run_count = $record[1]
let emf_last = $record[2]
let search_error = $record[3]
let cycle_period = $record[4]
let target_current = $record[5]
set wr_singlescale
set wr_vecnames
wrdata search.txt run_count emf_last search_error cycle_period target_current

* LAST CYCLES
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
setscale t
wrdata switching.txt v_acp i_acp v_sw v_out i_vout i_pgnd i_vdrv v_gn v_gp
.endc
.end
