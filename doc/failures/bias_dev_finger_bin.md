# Bias device fingers in another model bin

The first cascoded bias device kept the 4 um fingers of the diode-connected one (w = 96, nf = 24), while the arrays use 5 um fingers. Run through sign-off (`signoff sim signoff/spurcal.toml iq_temp --corner tt --samples 0`, schematic), the power-stage array carried 6.11 mA at 27 C and 6.60 mA at -40 C with the codes held, 8 % up, although the copy and the array sat at the same gate voltage and within 0.08 V of each other's drain. The same deck run by ngspice in its default mode gave 6.16 and 6.07 mA. Sign-off runs ngspice in its HSPICE-compatible mode, and there the two finger widths follow different temperature behaviour, which points at the kit's width bins. With 5 um fingers (w = 100, nf = 20 and w = 70, nf = 14) the same bench gives 6.157 mA at 27 C and 6.085 mA at -40 C.
