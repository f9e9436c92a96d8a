# nwell tap not joined to the pull-up source

The first GDS of the power stage failed LVS with 17 nets in the layout against 16 in the schematic: the source of the level shifter's pull-up pfet sat on a net of its own instead of vaux. The metal1 strip of the nwell tap stopped at its top contact, about 0.3 um short of the strap that runs over to the pull-up's source. `signoff run signoff/power_stage.toml --only drc,lvs` on that first layout showed it.

The tap's strip now runs up to the strap, and the same run reports 10 devices and 11 ports matching.
