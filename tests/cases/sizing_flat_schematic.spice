* Ramp core schematic for the saturation lookup
.include opamp.spice
.subckt ramp_core vdda vssa pd ib vrs vg amp_out
xop vdda vssa pd ib vrs vg amp_out opamp ; integrator
xn7 n_x vg n_x vssa sg13_lv_nmos w=1u l=1u
.ends ramp_core
