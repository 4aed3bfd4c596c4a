* SUPPLY AND REFERENCES
vsupply vdd3v3 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 1k
ibias 0 ibias 100u

* TUNE THROUGH 1 KOHM PER LEG
.param tune_cm = 0.9
vtune_p tune_p_source 0 {tune_cm + tune / 2}
vtune_n tune_n_source 0 {tune_cm - tune / 2}
rtune_p tune_p_source tune_p 1k
rtune_n tune_n_source tune_n 1k
