# Bias device follower out of the headroom window

The cascoded bias device needs its cascode drain (the DAC output) at least 0.15 V above the cascode's source, near 1.0 V, and no higher than about 1.30 V at ss with vdd at 1.62 V, where the DAC output starts to lose current. Our first follower was an nfet_01v8_lvt. With its body at vss its Vgs was near 0.7 V, so the DAC output sat at 1.47 to 1.57 V at ss and the power-stage current at a fixed code fell from 5.4 mA at 85 C to 3.1 mA at -40 C. A native nfet_03v3_nvt alone put the DAC output at 0.65 to 1.00 V, the cascode went into triode at ff, and the array ran at 8.1 to 8.7 mA. The follower is now the native device with a res_high_po in its source, sized per stage (shift), so the DAC output sits at 1.10 to 1.40 V at the four corners (`make bias-dev`).

The figures above come from schematic runs in ngspice's default mode made while the block was designed. Those decks were not kept. The committed design is covered by `make bias-dev` and the iq_temp bench.
