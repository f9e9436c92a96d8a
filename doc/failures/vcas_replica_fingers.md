# Replica fingers rejected by the ss models, and unequal mirror outputs

The first replica used one nfet_01v8 instance with w=1.44 and nf=3 (0.48 um fingers). At ss_hot and ss_cold ngspice stopped in BSIM4 parameter checking ("Pclm = -0.0195 is not positive" for nshort_model.32), so `make vcas-switch` failed at both ss corners. The same total width as three separate single-finger instances simulates at every corner, so the replica and the sense devices are now repeated instances with nf=1.

The replica's pfet source was first one instance with w=60 and nf=12 next to a 4-finger diode. It gave 11.9 uA a finger against 13.0 uA in the 4-finger devices (142.7 uA instead of 150 uA at tt), and vcas sat 72 mV below a one-finger copy fed by a 4-finger source. Every pfet of the mirror is now the same 4-finger instance, repeated.

The figures above come from schematic operating points made while the block was designed (`make vcas-switch` and exploration decks that were not kept).
