<!-- copied from the spec table of signoff run signoff/texvell.toml that ended at 2026-12-24 21:59 UTC on the working tree (SIGNOFF PASS), extracted conveyor and schematic netlists of the other blocks; signoff labels every row 'on the schematic' for a configuration of kind models -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB corner at code 0 | at most 6 | 3.1943 | MHz | ff_cold | 1.4821 | 3.1943 | met on the schematic |
| -3 dB corner at code 15 | at least 15 | 15.925 | MHz | ss_hot | 15.925 | 30.137 | met on the schematic |
| smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution) | at least 1 | 2.7787 | % | ss_hot | 2.7787 | 3.7165 | met on the schematic |
| largest distance from any frequency in 6 to 15 MHz to the nearest code's corner | at most 25 | 18.233 | % | ff_cold | 9.3292 | 18.233 | met on the schematic |
| gain at 100 kHz, at every code | at least -0.5, at most 0.5 | 0.11484 | dB | ss_hot | 0.049731 | 0.11484 | met on the schematic |
| peaking above the 100 kHz gain, at every code | at most 1 | 0.51159 | dB | ff_cold | 0.035519 | 0.51159 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8, from .noise | at most 200 | 116.75 | uVrms | ss_hot | 70.039 | 116.75 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8 (stretch) | at most 100 | 116.75 | uVrms | ss_hot | 70.039 | 116.75 | missed on the schematic (stretch) |
| THD for 0.5 Vpp at 1 MHz, code 8 | at most -40 | -50.335 | dBc | ss_cold | -58.519 | -50.335 | met on the schematic |
| output offset at code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim | at least -25, at most 25 | 22.019 | mV | ss_cold, 3sigma of 30 samples | -16.929 | 22.019 | met on the schematic |
| supply power at typical and code 8 | at most 3.6 | 1.4822 | mW | tt | 1.4822 | 1.4822 | met on the schematic |
| PSRR at 100 kHz from VDD to the output, code 8 (stretch) | at least 40 | 43.178 | dB | ss_cold | 43.178 | 44.591 | met on the schematic (stretch) |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical | at least 20 | 39.234 | dB | tt | 39.234 | 39.234 | met on the schematic |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8 | at least 20 | 35.352 | dB | ff_cold | 35.352 | 42.163 | met on the schematic |
| overshoot of the loop for a 100 mV input step at code 15 | at most 15 | 10.65 | % | ff_cold | 8.3447 | 10.65 | met on the schematic |
| output against input 20 us after a 1 us supply ramp, code 8 | at most 25 | 4.22 | mV | ss_cold | 0.098 | 4.22 | met on the schematic |
| model against transistors on the -3 dB corner at code 8 | at most 5 | 2.0292 | % | ff_cold | 0.32132 | 2.0292 | met on the schematic |
