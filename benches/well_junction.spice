* Capacitance multipliers of the n-well junction model, which the corner sections of the
* models that signoff loads do not define. The leak bench uses this diode at DC only.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
