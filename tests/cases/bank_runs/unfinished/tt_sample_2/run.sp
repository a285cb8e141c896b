Circuit: int1_ac

timestep too small
