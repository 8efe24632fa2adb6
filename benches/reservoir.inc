* RESERVOIR AND LOAD
cres out cres_esr 2.2n ic={vout_start}
rres_esr cres_esr 0 50m
rload out 0 {rload}
