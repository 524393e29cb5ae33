"""levbiquadlib: typed layout primitives for sky130A and the DDCC biquad."""
