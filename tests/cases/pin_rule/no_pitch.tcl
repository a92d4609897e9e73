set row(m1_pitch)            0.42
set row(m2_offset)           0.0
