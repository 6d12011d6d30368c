"""ragpll scripts: ngspice runner and waveform measurements."""
