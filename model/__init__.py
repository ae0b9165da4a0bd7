"""gavotte-mdll loop model and measurements.

measure      -- small, pure measurements on simulated waveforms and edge trains
loopmeasure  -- command-line figures of the transistor loop from an ngspice wrdata file
"""
