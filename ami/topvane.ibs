|-----------------------------------------------------------------------------
| topvane.ibs  Topvane receiver's IBIS model with its AMI model
|-----------------------------------------------------------------------------
[IBIS Ver]     7.0
[File Name]    topvane.ibs
[File Rev]     1.0
[Source]       Topvane front-end decks (analog/rx_term.sp, analog/rx_afe.sp) and the
               return_loss bench's CTLE input capacitance at each corner
[Notes]        One differential receive lane at 16 GBd NRZ.  C_comp holds the pad and ESD
               (150 fF x cscale), the pad net's wire (15 fF x cscale) and the CTLE's input
               (9.66 fF tt, 8.85 fF ss, 10.85 fF ff).  The termination is 50 ohm x rterm to
               vtt = 5/7 vdd, written as 175 ohm to ground and 70 ohm to the supply.  The
               package is left to the user's channel.  The min column is the ss corner
               except for C_comp, whose min column is its smallest value (ff).
[Component]    topvane
[Manufacturer] Topvane
[Package]
| variable   typ     min     max
R_pkg        0.0     NA      NA
L_pkg        0.0nH   NA      NA
C_pkg        0.0pF   NA      NA

[Pin]  signal_name  model_name   R_pin  L_pin  C_pin
1      rxp          topvane_rx
2      rxn          topvane_rx

[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.03V  NA          NA          NA

[Model]        topvane_rx
Model_type     Input
| variable     typ       min       max
C_comp         174.7fF   159.4fF   190.4fF
Vinl = 0.485
Vinh = 0.515

[Algorithmic Model]
Executable Linux_gcc12_64 topvane_rx.so topvane_rx.ami
[End Algorithmic Model]

[Temperature Range]  25.0   105.0   -40.0
[Voltage Range]      0.700  0.665   0.735

| 50 ohm x rterm to vtt: 175 ohm to ground and 70 ohm to the supply at typ,
| 192.5 / 77 ohm at min (ss, rterm 1.1), 157.5 / 63 ohm at max (ff, rterm 0.9)
[GND Clamp]
| voltage    I(typ)        I(min)        I(max)
-0.700       -4.000e-03    -3.636e-03    -4.444e-03
 0.000        0.000e+00     0.000e+00     0.000e+00
 1.400        8.000e-03     7.273e-03     8.889e-03

[POWER Clamp]
| voltage    I(typ)        I(min)        I(max)
-0.700       10.000e-03     9.091e-03    11.111e-03
 0.000        0.000e+00     0.000e+00     0.000e+00
 1.400      -20.000e-03   -18.182e-03   -22.222e-03

[END]
