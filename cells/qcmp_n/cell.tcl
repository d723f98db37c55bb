# how the shared benches drive this cell
set kind    quaternary
set inputs  {A}
set outputs {Y}
set settle  4000.0  ;# ns: a one-level step down to 0 resolves in ~0.1 us at tt, longer at ss (body effect on the shifted first-stage pfet; reports/comparators.md)
