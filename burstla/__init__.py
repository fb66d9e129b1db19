"""ovalo-burst: stimuli, measurements and sizing tables for the burst-mode limiting amplifier."""
