# how the shared benches drive this cell
set kind    quaternary
set inputs  {A}
set outputs {Y}
set settle  400.0  ;# ns: a one-level step resolves in ~100 ns (body effect on the first stage's shifted device; reports/comparators.md)
