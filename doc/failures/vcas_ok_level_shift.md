# vcas_ok level shifter half on at the comparator's low level

The comparator's output cannot fall below its tail node, which sits at 0.6 to 1.0 V over the corners. With that node driving a thick nfet level shifter directly, the shifter was already partly on while vcas was still 4 to 6% low, so vcas_ok rose early (5.75% below the final vcas at tt in a DC sweep). A diode-connected nfet in the shifter's source raised its threshold but also lifted the shifter's low output to 0.95 V, and at ss_cold (vdd 1.62 V) vcas_ok stayed low for good; the vcas_ok check deck failed its crossing measure there.

Two thick inverters on vrf_aux now buffer the comparator output, so the shifter's gate swings from vss to vrf_aux, and the shifter's source is at vss again. `make vcas-ok` shows vcas_ok rising 0.6 to 1.8% below the final vcas at every corner.

The figures before the fix come from schematic runs made while the block was designed, with decks that were not kept.
