easvdr passive path with the output held, at a fixed EMF
.include ../spice/easvdr_core.spice
.include ../spice/power_parasitics.spice

.param rload = 1k
.param vheld = {1.7*vdd}
.param emf = {1.16*vheld/1.7}
.param fsw = 13.56e6
.param vout_start = {vheld}
.csparam vout_held = {vheld}
.csparam rload_ohm = {rload}
.csparam emf_given = {emf}
.csparam fsw = {fsw}

vamp amp 0 dc {emf}
.include coil.inc

* The core stands alone with ready held low and no bias current, as on the
* passive bench, so only the start-up devices and body junctions rectify.
xdut sw sw_sense vout pgnd vdda vdrv vss ibn_open ibp_open vss easvdr_core

* HELD OUTPUT, as on the switching bench
rres_esr out held 50m
vheld held 0 pwl(0 {vdd} {3/fsw} {vout_start})

.save v(acp) i(vacp) v(out) i(vvout)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let cycles = 30
let window = 10
let t_end = cycles*period
tran 20p $&t_end 0 250p uic

* RECORD
set record = ( $&emf_given $&period $&vout_held $&rload_ohm )
set src = $curplot
setplot new
let emf_last = $record[1]
let cycle_period = $record[2]
let held_output = $record[3]
let load_resistance = $record[4]
set wr_singlescale
set wr_vecnames
wrdata record.txt emf_last cycle_period held_output load_resistance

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
let v_out = {$src}.v(out)[$first_index,$last_index]
let i_vout = {$src}.i(vvout)[$first_index,$last_index]
setscale t
wrdata held.txt v_acp v_out i_vout
.endc
.end
