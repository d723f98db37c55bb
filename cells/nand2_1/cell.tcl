# how the shared benches drive this cell
set kind    logic
set inputs  {A B}
set outputs {Y}
