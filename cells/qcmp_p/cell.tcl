# how the shared benches drive this cell
set kind    quaternary
set inputs  {A}
set outputs {Y}
set settle  20000.0  ;# ns: a one-level step into 3.3 V resolves in ~0.9 us at tt and several us at ss (body effect on the lifted first-stage nfet; reports/comparators.md)
