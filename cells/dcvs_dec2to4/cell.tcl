# how the shared benches drive this cell
set kind    logic
set inputs  {A1 A1_N A0 A0_N}
set outputs {Y0 Y1 Y2 Y3 Y0_N Y1_N Y2_N Y3_N}
# complement input -> its true input (the bench drives it inverted)
set complements {A1_N A1 A0_N A0}
