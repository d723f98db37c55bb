# how the shared benches drive this cell
set kind    quaternary
set inputs  {A}
set outputs {Y}
set settle  10.0  ;# ns: the ratioed first stage resolves a one-level step in under 1 ns
