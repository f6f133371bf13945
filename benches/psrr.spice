Differential PSRR at 1 MHz: supply to residue in the amplify phase, referred to the input by the stage gain of 4

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_codes.spice

Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 0.5
Xref vrefp vrefn vcm references
Iref vsup ibias 20u
Rref vsup ibias 1meg
Xstage vdd 0 vrefp vrefn vcm ibias outp outn topp topn amplify_phase

.control
set num_threads=1
save outp outn
ac lin 1 1meg 1meg
let supply_gain = mag(v(outp) - v(outn))
let supply_gain_db = db(supply_gain)
let psrr_db = db(4/supply_gain)
echo "stage_gain = 4"
echo "supply_gain_db = $&supply_gain_db"
echo "psrr_db = $&psrr_db"
.endc
.end
