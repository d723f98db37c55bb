# how the shared benches drive this cell
set kind    tie
set inputs  {}
set outputs {LO}
