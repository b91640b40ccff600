<!-- copied from the spec table of signoff run signoff/texvell.toml that ended at 2026-12-25 03:26 UTC on the working tree (SIGNOFF OPEN, bp_offset open on the pending list), extracted conveyor and schematic netlists of the other blocks; signoff labels every row 'on the schematic' for a configuration of kind models -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB corner at code 0 | at most 6 | 3.3478 | MHz | ff_cold | 1.5369 | 3.3478 | met on the schematic |
| -3 dB corner at code 15 | at least 15 | 16.531 | MHz | ss_hot | 16.531 | 31.752 | met on the schematic |
| smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution) | at least 1 | 2.5748 | % | ss_hot | 2.5748 | 3.6659 | met on the schematic |
| largest distance from any frequency in 6 to 15 MHz to the nearest code's corner | at most 25 | 22.197 | % | ff_cold | 11.704 | 22.197 | met on the schematic |
| gain at 100 kHz, at every code | at least -0.5, at most 0.5 | 0.11457 | dB | ss_hot | 0.049645 | 0.11457 | met on the schematic |
| peaking above the 100 kHz gain, at every code | at most 1 | 0.63451 | dB | ff_cold | 0.1227 | 0.63451 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8, from .noise | at most 200 | 118.16 | uVrms | ss_hot | 70.322 | 118.16 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8 (stretch) | at most 100 | 118.16 | uVrms | ss_hot | 70.322 | 118.16 | missed on the schematic (stretch) |
| THD for 0.5 Vpp at 1 MHz, code 8 | at most -40 | -50.553 | dBc | ss_cold | -58.842 | -50.553 | met on the schematic |
| output offset at code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim | at least -25, at most 25 | 18.46 | mV | ss_cold, 3sigma of 30 samples | -17.255 | 18.46 | met on the schematic |
| supply power at typical and code 8 | at most 3.6 | 2.2006 | mW | tt | 2.2006 | 2.2006 | met on the schematic |
| PSRR at 100 kHz from VDD to the output, code 8 (stretch) | at least 40 | 43.181 | dB | ss_cold | 43.181 | 44.594 | met on the schematic (stretch) |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical | at least 20 | 38.644 | dB | tt | 38.644 | 38.644 | met on the schematic |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8 | at least 20 | 34.719 | dB | ff_cold | 34.719 | 41.817 | met on the schematic |
| overshoot of the loop for a 100 mV input step at code 15 | at most 15 | 11.637 | % | ff_cold | 8.482 | 11.637 | met on the schematic |
| output against input 20 us after a 1 us supply ramp, code 8 | at most 25 | 4.222 | mV | ss_cold | 0.096 | 4.222 | met on the schematic |
| model against transistors on the -3 dB corner at code 8 | at most 5 | 0.71687 | % | ss_cold | 0.016124 | 0.71687 | met on the schematic |
| band-pass peak against the low-pass corner of the same code, codes 0, 8 and 15 | at least 0.8, at most 1.25 | 0.85765 |  | ff_cold | 0.85765 | 0.93093 | met on the schematic |
| band-pass peak gain, BPP - BPN against IN, codes 0, 8 and 15 | at least -7.5, at most -4.5 | -4.8849 | dB | ff_cold | -6.4386 | -4.8849 | met on the schematic |
| BPP - BPN at DC, code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim | at least -25, at most 25 | -25.649 | mV | ss_cold, 3sigma of 30 samples | -25.649 | 19.936 | missed on the schematic |
