.include power_stage.spice
.include startup.spice
.include comparator.spice
.include driver.spice

.subckt easvdr_core sw sw_sense vout pgnd vdda vdrv vss ibn ibp ready

* bias lines, ibn becomes the PMOS gate line and ibp the NMOS one
xbias ibn ibp vdda vss comparator_bias

* comparators
xon_n sw vdda vss ibn ibp ready armed_n gn request_n comparator_n_on
xoff_n sw vdda vss ibn ibp on_n offset_n cond_n comparator_n_off
xon_p sw_sense vdda vss ibn ibp ready armed_p gp request_p comparator_p_on
xoff_p sw_sense vdda vss ibn ibp on_p offset_p cond_p comparator_p_off

* drivers, each armed by the other switch
xdriver_n request_n cond_n on_p ready vdrv vss gn on_n offset_n armed_n driver_n
xdriver_p request_p cond_p on_n ready vdrv vss gp on_p offset_p armed_p driver_p

* switches and start-up
xpower sw vout pgnd gn gp power_stage
xstartup sw vout pgnd vdda vss startup
.ends easvdr_core
