# Liberty views: how they are made and what they mean

`make liberty` runs `scripts/liberty.tcl` once per corner (tt, ss, ff, sf, fs; 3.3 V, 27 °C at
every corner — the corners vary the devices, not the temperature) and writes
`lib/sky130_cq_mv__<corner>.lib`, which is committed. Each run is **one ngspice session**: the
control script sources one small circuit per cell, runs its transient, measures, and removes it
(one circuit holding every instance of every cell needed more than 10 GB: each instance of the
kit's thick-oxide device carries its own model copy). The committed file is replaced only when
the whole corner succeeded.

| item | choice |
|---|---|
| netlists | `build/<cell>/cell.pex.spice`, Magic R+C extraction |
| grid | input slew 0.05, 0.1, 0.2, 0.5, 1.0 ns (20–80 %) × load 0.002, 0.005, 0.01, 0.02, 0.05 pF |
| delay | 50 % of the input step to 50 % of VDD at the output |
| transition | 20–80 % of VDD at the output |
| internal energy | supply energy over the edge's window, minus C_load·VDD² on a rising output and minus the static power of the final state over the window |
| input capacitance | charge into the pin on a 0–3.3 V edge of 0.1 ns (20–80 %), divided by 3.3 V (charge integration, not an AC sweep) |
| leakage | supply current in every input state (quaternary cells: every level combination), `when` conditions for binary cells |
| function | sum of products from the cell's Verilog model (Icarus), binary outputs only |
| stimulus | one instance per (arc, load); its input steps through the five slews in turn, a rising and a falling edge each, `settle` ns apart (cell.tcl; 4 ns default) |
| time step | KLU solver, reltol 1e-4, trtol 1; print and largest step settle/20 (0.2 ns for a 4 ns window); within 2.5 % of fixed 20 ps steps on dcvs_dec2to4 |

## Quaternary pins

A quaternary pin carries four levels; Liberty knows two (and a threshold in percent of one
supply). The library describes a quaternary input **by the one-level step that crosses the
cell's own decision**: for `qcmp_n` the arc A→Y is measured with A stepping 0 ↔ 1.1 V, for
`qcmp_i` 1.1 ↔ 2.2 V, for `qcmp_p` 2.2 ↔ 3.3 V, and delay runs from the middle of that step to
Y's 50 %. The binary side is described normally. OpenSTA then times paths through the comparators
as if A were binary; what it cannot know:

- which level a quaternary net carries (a function of a four-valued input has no Liberty form;
  `function` is left out for quaternary outputs);
- that only one step of the input moves a given output (the arc holds for the crossing step only;
  a 0 → 3.3 V step is faster than the table says, never slower);
- per-pin input thresholds at 1/6, 3/6, 5/6 VDD: the library-wide 50 % threshold applies to the
  table values as measured above, not to a real 0–3.3 V ramp.

## Checks (`make liberty-check`, `make liberty-regen`)

Not yet part of `make test`: the committed tables must first be regenerated for the current
cells (about 20 minutes a corner on one core).


- the committed Liberty equals a fresh generation, numbers compared at 4 significant digits
  (`scripts/same_liberty.tcl`; the generator itself is deterministic), by `make liberty-regen`:
  a corner takes about 20 minutes on one core, so `make test` does not run it (open point);
- OpenSTA reads every corner with no warning and times `tests/cases/sta_rowcells.v`;
- one arc of each cell, picked by `scripts/liberty_check.tcl` from the cell name (not by the
  generator), re-simulated with a fresh deck at the table's own grid point: within 10 %;
- damage: a copy with the picked inv_1 delay halved must fail that check;
- bad input: an unknown corner, a missing extracted netlist, ngspice failing: an error naming the
  cause, and `lib/sky130_cq_mv__tt.lib` unchanged.
