# how the shared benches drive this cell
set kind    quaternary
set inputs  {A}
set outputs {Y}
set settle  100.0  ;# ns: a one-level step resolves in under 8 ns at every corner (MOS capacitor on x2; reports/sizing/speed.md)
