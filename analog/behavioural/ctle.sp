* ctle (behavioural): an ideal linear model of analog/ctle.sp (two stages), same ports and subckt
* name, for closing the lane on behavioural blocks.  Ports: inp inn outp outn nbias vdd vss.
* Fitted to the transistor CTLE's .ac (benches/decks/ctle_ac.sp, tt, 65 fF load a side, its
* ctle_ac.txt, the offset loop's design) from 10 MHz to 30 GHz within 0.6 % (a least-squares fit of
* the complex gain, relative error):
*   H(s) = K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)),  K = 0.6851 (-3.29 dB),
*   fz = 1.3954 GHz, fp1 = 8.844 GHz (stage 1's degeneration), fp2 = 52.02 GHz (stage 1's
*   output), fp3 = 25.72 GHz (stage 2's output with the 65 fF external load).
*   Left out: the transistor CTLE's offset loop, a high-pass near 23 kHz at tt (7 kHz ss, 45 kHz
*   ff; it holds the output offset at the loop OTA's own; this model has no offset, no mismatch).
* Equations -> elements:
*   lead network on the differential input: Vb/Vd = R2 (1 + s R1 C1)/(R1 + R2 + s R1 R2 C1),
*     zero 1/(R1 C1) = wz, pole (R1 + R2)/(R1 R2 C1) = wp1, so R2 = R1/(fp1/fz - 1);
*   stage 1's output pole: a buffered RC, R3 C3 = 1/wp2;
*   output: each side sinks I0 -+ gm Vc/2 from a 75 ohm load to vdd, gm = K (fp1/fz)/RL;
*     the output pole is RL (Cint + external load): Cint = 1/(2 pi fp3 RL) - 65 fF = 17.5 fF,
*     so an output loaded otherwise moves its pole as the transistor CTLE's does.
*   I0 = 2.667 mA a side (tt): output common mode vdd - I0 RL = 0.500 V (the transistor CTLE
*   holds 5/7 vdd with its CM loop); this model draws 3.7 mW at 0.70 V, the transistor CTLE 5.41 mW.
*   Input: 9 fF a side (the transistor CTLE's input at 8 GHz, neutralisation included).
* Values are the tt fit and do not follow the corner parameters; nbias is not used.
.subckt ctle inp inn outp outn nbias vdd vss
Cip inp vss 9f                $ input capacitance at 8 GHz
Cin inn vss 9f                $ input capacitance at 8 GHz
Ed  a vss inp inn 1           $ differential input
R1  a b 1k                    $ lead network: R1 C1 sets the zero
C1  a b 114.06f               $ 1/(2 pi 1.3954 GHz 1 kohm)
R2  b vss 187.34              $ R1/(8.844/1.3954 - 1): DC loss 1/6.338
Eb  b2 vss b vss 1            $ buffer: stage 1's output pole does not load the lead network
R3  b2 c 1k                   $ stage 1's output pole
C3  c vss 3.059f              $ 1/(2 pi 52.02 GHz 1 kohm)
RLp vdd outp 75               $ load, as the transistor CTLE's stage 2
RLn vdd outn 75               $ load, as the transistor CTLE's stage 2
Cop outp vss 17.5f            $ internal output capacitance
Con outn vss 17.5f            $ internal output capacitance
I0p outp vss 2.667m           $ bias current of one side
I0n outn vss 2.667m           $ bias current of one side
Gp  outp vss c vss -28.948m   $ gm/2 = 0.6851 x 6.338/75/2: outp rises with inp - inn
Gn  outn vss c vss 28.948m    $ gm/2, opposite sense
.ends
