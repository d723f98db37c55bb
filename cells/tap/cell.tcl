# how the shared benches drive this cell
set kind    tap
set inputs  {}
set outputs {}
