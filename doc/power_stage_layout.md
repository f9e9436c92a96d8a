# Power stage layout

This record was made on the circuit before commit a5f559f, which changed the output balun, the power-stage widths and the bias, and it has not been run again on the present circuit.

The power stage and its replica are drawn by layout/power_stage.py, a klayout.db script whose finger counts and widths sit as constants at its top. `make layout` (part of `make all`) writes build/layout/power_stage.gds, and `make layout-plot` redraws the picture below from it. The cell is 180.6 x 29.0 um (5227.5 um2) including its substrate ring.

![power stage layout: whole cell above, the left edge of the replica below](power_stage_layout.png)

## Floorplan

Every finger is 5 um wide. The array is built from columns at a 2.2 um pitch, and each column holds two CS fingers (nfet_01v8, L = 0.15 um) below two cascode fingers (nfet_g5v0d10v5, L = 0.5 um) of the same side. There are 105 columns, from left to right: one dummy, 44 columns of the two sides in pairs (p p n n and so on), 15 replica columns, the same 44 mirrored, and one dummy. That gives 88 fingers a side and 30 in the replica, so N = 5.87 as in the schematic.

The cell is stacked in horizontal bands, bottom up:

| band | contents |
|---|---|
| bottom channel | met2 buses gp, vss (shield), gn and ibias; the CS gate contacts at each column's centre; the vss source strips passing down to the ring |
| CS row | one continuous diffusion, sources on vss shared at the column edges, one drain at each column's centre |
| middle channel | met2 buses sp, rs and sn, which join the CS drains to the cascode sources |
| cascode row | one diffusion island a column (source, gate, drain, gate, source) under HVI, gates contacted above the left source |
| top channel | met2 buses dp, vcas, dn, irep and rcg |

Source, drain and gate contacts rise or fall on met1 strips and drop two vias onto their own bus, so the only wiring choice in a column is which bus it lands on. Each bus runs only as far as the columns it serves. A vss met1 spine at each end of the array joins the bottom and top of the ring and carries the dummies.

The four switches of the replica's cascode gate sit to the right of the array, inside the same ring. The shunt and level-shift nfets come first, then an nwell on vaux holding the series pfet, the nwell tap and the 20 um pull-up pfet, drawn with its channel upright. The rcg and vcas buses run on into this block, and a short met2 line carries the level-shifted gate (swg).

| port | layer | where |
|---|---|---|
| gp, gn, ibias | met2 | left end of their buses in the bottom channel |
| dp, dn, irep, vcas | met2 | left end of their buses in the top channel |
| cal_done, cal_done_n | met1 | gate pads of the shunt and level-shift nfets |
| vaux | met1 | the nwell tap strip |
| vss | met1 | bottom left of the substrate ring |

## Matching

The p and n columns alternate in pairs from each end inwards and the order is mirrored about the centre, so the p side, the n side and the replica all have their centroid on the centre column (tests/test_layout_floorplan.py checks this on the script's column order). A linear gradient along the array therefore cancels for both sides and for the replica against the array, which is what sets N. Gradients across the array are common to every column, because every column spans the same rows.

The columns go in pairs because at every boundary between a p and an n column the two sides' middle strips (sp and sn) run 0.3 um apart over the cascode row. With single columns the extraction put 94 fF between sp and sn, and pairs halve the boundaries. In design runs of the model bench on copies of commit 83150ec (extracted power stage) this moved the model's IMD3 at tt from -32.92 to -33.37 dBc and at ss_hot from -31.51 to -31.93 dBc (doc/rf_design.md, section Lower IM3 product).

The replica is one block of 15 columns at the centre, with array columns on both sides of it. Its columns are drawn exactly like the array's, and only their bus landings differ. Every cascode island has the same diffusion length, and the CS row is one diffusion, so every finger but the outermost sees the same neighbours. The outermost fingers are dummies (one CS pair and one cascode island at each end, every terminal on vss), which LVS drops as shorted devices.

Note that the extracted netlist carries capacitance only. Gradients, diffusion length and well proximity are not in it, so the matching that the floorplan gives is not visible in ps_iq, which is mostly a schematic property of the bench (see below).

## Parasitics

The extracted capacitance on the RF nets is larger than the schematic's estimated wire loads:

| net | extracted (fF) | estimated load it replaces (fF) |
|---|---|---|
| dp | 79 | 50 |
| dn | 85 | 50 |
| gp | 52 | 30 |
| gn | 66 | 30 |
| irep | 42 | 30 |

These are totals to every other net from build/extracted/power_stage.spice (`signoff extract signoff/power_stage.toml`). About 29 fF of each drain's total is coupling to its own cascode source, between the drain and source strips of the cascode fingers. The n side reads higher because its strips cross the p side's bus on the way to its own. With dp and dn on adjacent buses they coupled by 17 fF, and gp and gn by 16 fF. vcas now runs between the drain buses and a vss shield between the gate buses, which brings both couplings near 4 fF. The cascode drain is at each island's centre, shared by its two fingers, so its area per finger (0.725 um2) is close to the 0.75 um2 that the schematic gives. The first cut had the drains at the island ends, with twice that area.

## Results

The block's own run, `signoff run signoff/power_stage.toml` on 2026-12-22, ends in SIGNOFF PASS:

| check | result |
|---|---|
| DRC, KLayout sky130A_mr.drc (front end, back end, grid) | no violation |
| DRC, Magic full rules | no violation |
| LVS, Magic and netgen | 10 devices and 11 ports match |
| wiring capacitance | 614.5 fF |
| planted fault replica_drain_on_array | caught by LVS |

ps_bias (benches/ps_bias.sp) holds the replica at 1.5 mA by bisecting the gate voltage that drives ibias through 1 kohm, with gp and gn on the same voltage through 2 kohm each. The cascode gate comes from 2.2 V through 1 kohm, the replica drain sits at 1.485 V behind 10 ohm, the array drains are at vrf, cal_done is low, cal_done_n at vdd and vaux at vrf. It prints iq_error_pct = 100 x |I(array) - 4 I(replica)| / (4 I(replica)), and it stops with an error if the search misses 1.5 mA by more than 0.01 % or the array carries under 1 mA.

| corner | ps_iq, extracted (%) | ps_iq, schematic (%) |
|---|---|---|
| tt | 3.60 | 3.60 |
| ss_hot | 2.16 | 2.22 |
| ss_cold | 2.29 | 2.36 |
| ff_cold | 5.57 | 5.49 |

The limit is the specification's 10 %. The extracted figures come from the run above, and the schematic ones from `signoff sim signoff/power_stage.toml ps_bias --corner C --schematic`. The layout moves the error by under 0.1 point. Nearly all of it comes from the drain voltages, because the replica drain sits at 1.5 V and the array's at vrf, and the cascodes pass part of that difference down to the CS drains. With the replica drain moved to vrf in a copy of the deck, the error fell to 0.02 % at tt and 0.03 % at ff_cold (extracted, not kept). In main this ratio error is partly cancelled by the search's own rounding, which is why main reads lower at tt.

The whole circuit now simulates the extracted power stage (its layout key in signoff/spurcal.toml, parasitics "c"), and the estimated loads on gp, gn, pdp, pdn and irep are gone from circuits/spurcal.spice. At tt, against the schematic runs of the same tree:

| figure | schematic | extracted power stage | command |
|---|---|---|---|
| small-signal gain at 2.5 GHz | 27.80 dB | 26.94 dB | `signoff sim signoff/spurcal.toml sparam --corner tt` |
| main gain after calibration | 27.68 dB | 26.77 dB | `signoff sim signoff/spurcal.toml main --corner tt --samples 0` |
| main power-stage Iq error | 2.21 % | 2.17 % | same |

The gain falls by about 0.9 dB because the extra gate and drain capacitance detunes both tanks, which were centred with the estimated loads. Re-centring belongs to the passives. main on the extracted stage took 3 min 44 s of ngspice time at tt against 2 min 8 s on the schematic, because every finger is now a device of its own. The 20 mismatch samples of main in CI grow by the same factor.

## Not checked

- Wire resistance and electromigration. The extraction is capacitance only, and dp and dn are 0.8 um met2 buses that carry each side's whole current at their left ends. They must be widened or moved to thicker metal before the stage is wired to the balun.
- Antenna and density rules, which the block's run leaves out.
- Mismatch on the extracted stage. ps_iq has no samples, and the whole circuit's mismatch row runs main at tt only.
- The whole circuit's rows at ss_hot, ss_cold and ff_cold, and the power bench, with the extracted stage. Only sparam and main at tt were run.
- Voltages across devices, which LVS does not check. The drain peak is still judged by the power bench on the whole circuit.
