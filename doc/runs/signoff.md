<!-- copied from the spec table of signoff run signoff/texvell.toml on 2026-12-24, schematic netlists -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB corner at code 0 | at most 6 | 3.1819 | MHz | ff_cold | 1.4824 | 3.1819 | met on the schematic |
| -3 dB corner at code 15 | at least 15 | 15.912 | MHz | ss_hot | 15.912 | 29.753 | met on the schematic |
| smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution) | at least 1 | 2.9692 | % | ss_hot | 2.9692 | 3.6545 | met on the schematic |
| largest distance from any frequency in 6 to 15 MHz to the nearest code's corner | at most 25 | 17.54 | % | ff_cold | 8.8686 | 17.54 | met on the schematic |
| gain at 100 kHz, at every code | at least -0.5, at most 0.5 | 0.15513 | dB | ss_hot | 0.053746 | 0.15513 | met on the schematic |
| peaking above the 100 kHz gain, at every code | at most 1 | 0.63765 | dB | ff_cold | 0.2178 | 0.63765 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8, from .noise | at most 200 | 119.63 | uVrms | ss_hot | 71.641 | 119.63 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8 (stretch) | at most 100 | 119.63 | uVrms | ss_hot | 71.641 | 119.63 | missed on the schematic (stretch) |
| THD for 0.5 Vpp at 1 MHz, code 8 | at most -40 | -50.416 | dBc | ss_cold | -58.75 | -50.416 | met on the schematic |
| output offset at code 8, 3 sigma of a fixed-seed mismatch run, no trim | at least -25, at most 25 | 20.402 | mV | tt, 3sigma of 30 samples | -15.08 | 20.402 | met on the schematic |
| supply power at typical and code 8 | at most 3.6 | 1.1905 | mW | tt | 1.1905 | 1.1905 | met on the schematic |
| PSRR at 100 kHz from VDD to the output, code 8 (stretch) | at least 40 | 42.814 | dB | ss_cold | 42.814 | 44.277 | met on the schematic (stretch) |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical | at least 20 | 41.316 | dB | tt | 41.316 | 41.316 | met on the schematic |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8 | at least 20 | 37.946 | dB | ff_cold | 37.946 | 43.849 | met on the schematic |
| overshoot of the loop for a 100 mV input step at code 15 | at most 15 | 11.748 | % | ff_cold | 9.6518 | 11.748 | met on the schematic |
| output against input 20 us after a 1 us supply ramp, code 8 | at most 25 | 4.906 | mV | ss_cold | 0.52 | 4.906 | met on the schematic |
| model against transistors on the -3 dB corner at code 8 | at most 5 |  | % |  |  |  | not measured |
