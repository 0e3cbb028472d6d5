* Waveforms with known crossings of the 10 % band at a 1.2 V supply
vsteady steady 0 PWL(0 1.2 1n 1.2 1.5n 1.14 2n 1.2 5n 1.2)
vdipped dipped 0 PWL(0 1.2 1n 1.2 1.2n 0.3 2n 0.3 3n 1.2 5n 1.2)
vinside inside 0 PWL(0 1.2 1n 1.2 2n 1.0812 3n 1.2 5n 1.2)
vpast past 0 PWL(0 1.2 1n 1.2 2n 1.0788 3n 1.2 5n 1.2)
vlow low 0 PWL(0 0 1n 0 2n 0.6 2.5n 0 5n 0)
vover over 0 PWL(0 1.2 1n 1.2 1.5n 1.4 2n 1.2 5n 1.2)
vstuck stuck 0 PWL(0 1.2 1n 1.2 2n 0.2 5n 0.2)
vearly early 0 PWL(0 1.2 0.5n 0.3 0.9n 1.2 5n 1.2)
vthrough through 0 PWL(0 1.2 0.9n 0.3 1.2n 1.2 5n 1.2)
.end
