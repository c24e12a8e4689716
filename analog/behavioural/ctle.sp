* ctle (behavioural): an ideal linear model of analog/ctle.sp, same ports and subckt name, for
* closing the lane on behavioural blocks.  Ports: inp inn outp outn nbias vdd vss.
* Fitted to the transistor CTLE's .ac (benches/decks/ctle_ac.sp, tt, 65 fF load a side) from
* 1 MHz to 30 GHz within 1.1 %:
*   H(s) = K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)),  K = 0.558 (-5.06 dB),
*   fz = 1.770 GHz, fp1 = 8.950 GHz, fp2 = 25.85 GHz (fp2 with the 65 fF external load).
* Equations -> elements:
*   lead network on the differential input: Vb/Vd = R2 (1 + s R1 C1)/(R1 + R2 + s R1 R2 C1),
*     zero 1/(R1 C1) = wz, pole (R1 + R2)/(R1 R2 C1) = wp1, so R2 = R1/(fp1/fz - 1);
*   output: each side sinks I0 -+ gm Vb/2 from an 84 ohm load to vdd, gm = K (fp1/fz)/RL;
*     the output pole is RL (Cint + external load): Cint = 1/(2 pi fp2 RL) - 65 fF = 8.3 fF,
*     so an output loaded otherwise moves its pole as the transistor CTLE's does.
*   I0 = 2.39 mA a side (tt): output common mode vdd - I0 RL = 0.499 V, power 3.35 mW at 0.70 V.
*   Input: 19 fF a side (the transistor CTLE's input at 8 GHz, neutralisation included).
* Values are the tt fit and do not follow the corner parameters; nbias is not used.
.subckt ctle inp inn outp outn nbias vdd vss
Cip inp vss 19f               $ input capacitance at 8 GHz
Cin inn vss 19f               $ input capacitance at 8 GHz
Ed  a vss inp inn 1           $ differential input
R1  a b 1k                    $ lead network: R1 C1 sets the zero
C1  a b 89.92f                $ 1/(2 pi 1.770 GHz 1 kohm)
R2  b vss 246.5               $ R1/(8.950/1.770 - 1): DC loss 1/5.057
RLp vdd outp 84               $ load, as the transistor CTLE's
RLn vdd outn 84               $ load, as the transistor CTLE's
Cop outp vss 8.31f             $ internal output capacitance
Con outn vss 8.31f             $ internal output capacitance
I0p outp vss 2.39m            $ bias current of one side
I0n outn vss 2.39m            $ bias current of one side
Gp  outp vss b vss -16.80m    $ gm/2 = 0.558 x 5.057/84/2: outp rises with inp - inn
Gn  outn vss b vss 16.80m     $ gm/2, opposite sense
.ends
