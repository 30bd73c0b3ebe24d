"""thetasf measurements from ngspice raw files: the -3 dB point from a multitone, and THD."""
