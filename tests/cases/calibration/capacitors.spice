* ----------------------------------------------------------------------
* capacitors.spice                 MiM constants for the calibration tests
* ----------------------------------------------------------------------
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
