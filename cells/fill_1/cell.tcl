# how the shared benches drive this cell
set kind    fill
set inputs  {}
set outputs {}
