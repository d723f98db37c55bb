# how the shared benches drive this cell
set kind    logic
set inputs  {A A_N B B_N}
set outputs {X X_N}
# complement input -> its true input (the bench drives it inverted)
set complements {A_N A B_N B}
