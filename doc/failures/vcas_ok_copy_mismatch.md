# vcas_ok against a separate replica copy

The first settle detector compared vcas with a fast copy of the replica (one finger and its own 50 uA source, with no decoupling) through a comparator with a built-in offset of about 2%. Without mismatch it tripped at 1.2 to 1.8% below the final vcas. With the kit's mismatch models on, the copy and the 3-finger replica differed by up to 3.9% at tt over 12 seeds (sigma near 1.7%, from the 0.24 um2 thick fingers), and on one seed vcas_ok never rose. A SAR held by vcas_ok would then never start.

The detector now compares the two ends of a 5 kohm resistor between the replica node (vrep) and the decoupled vcas. Only the decoupling cap's charging current flows in it, so the two ends are the same node once vcas has settled and no copy can mismatch. Over ten mismatch seeds at tt and at ff_cold the operating point then had vcas_ok high on every seed.

The figures above come from schematic operating points with MC_MM_SWITCH=1 made while the block was designed. Those decks were not kept.
