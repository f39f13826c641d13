* adc_ladder_unit: one unit of the reference ladder, about 25 ohm at tt (reasons in
* cells/adc_ladder.spice): sixteen parallel res_high_po strips, w = 5.73 um, l = 5.77 um,
* each about 400 ohm (325 ohm/sq body plus one 346 ohm um head a strip). Each strip is its
* own instance, so matched resistors draw their own mismatch. Body terminals on VSS.
.subckt adc_ladder_unit A B VSS
XR0 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR1 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR2 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR3 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR4 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR5 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR6 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR7 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR8 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR9 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR10 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR11 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR12 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR13 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR14 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR15 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
.ends adc_ladder_unit
