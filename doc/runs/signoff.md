<!-- copied from the spec table of signoff run signoff/texvell.toml in the .ci/run of commit f6b4040 on a clean clone, 2026-12-26 from 01:26 UTC (spec stage ended 02:28 UTC), extracted conveyor and schematic netlists of the other blocks; the offset rows were not measured because ss_cold sample 3 found no operating point, which commit 1ad3bf4 mends -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB corner at code 0 | at most 6 | 3.1724 | MHz | ff_cold | 1.6178 | 3.1724 | met on the schematic |
| -3 dB corner at code 15 | at least 15 | 16.947 | MHz | ss_hot | 16.947 | 29.8 | met on the schematic |
| smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution) | at least 1 | 2.5308 | % | ss_hot | 2.5308 | 3.7076 | met on the schematic |
| largest distance from any frequency in 6 to 15 MHz to the nearest code's corner | at most 25 | 18.172 | % | ff_cold | 11.495 | 18.172 | met on the schematic |
| gain at 100 kHz, at every code | at least -0.5, at most 0.5 | 0.091406 | dB | ss_hot | -0.028665 | 0.091406 | met on the schematic |
| peaking above the 100 kHz gain, at every code | at most 1 | 0.7041 | dB | ff_cold | 0.1147 | 0.7041 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8, from .noise | at most 200 | 94.976 | uVrms | ss_hot | 58.416 | 94.976 | met on the schematic |
| input-referred noise from 10 kHz to 10 MHz at code 8 (stretch) | at most 100 | 94.976 | uVrms | ss_hot | 58.416 | 94.976 | met on the schematic (stretch) |
| THD for 0.5 Vpp at 1 MHz, code 8 | at most -40 | -51.473 | dBc | ss_cold | -63.95 | -51.473 | met on the schematic |
| output offset at code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim | at least -25, at most 25 |  | mV |  |  |  | not measured |
| supply power at typical and code 8 | at most 3.6 | 3.3195 | mW | tt | 3.3195 | 3.3195 | met on the schematic |
| PSRR at 100 kHz from VDD to the output, code 8 (stretch) | at least 40 | 53.72 | dB | ff_cold | 53.72 | 62.967 | met on the schematic (stretch) |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical | at least 20 | 32.806 | dB | tt | 32.806 | 32.806 | met on the schematic |
| a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8 | at least 20 | 31.369 | dB | ff_cold | 31.369 | 34.594 | met on the schematic |
| overshoot of the loop for a 100 mV input step at code 15 | at most 15 | 12.774 | % | ff_cold | 10.574 | 12.774 | met on the schematic |
| output against input 20 us after a 1 us supply ramp, code 8 | at most 25 | 0.81 | mV | ss_hot | 0.081 | 0.81 | met on the schematic |
| model against transistors on the -3 dB corner at code 8 | at most 5 | 3.8646 | % | ff_cold | 3.1044 | 3.8646 | met on the schematic |
| OUT from IN 20 us after a 20 us square overload between VSS and VDD through 50 ohm at code 0, from a dead chip | at most 25 | 2.772 | mV | ss_cold | 1.76 | 2.772 | met on the schematic |
| OUT's peak-to-peak over the last 5 us of the same run | at most 10 | 0 | mV | tt | 0 | 0 | met on the schematic |
| band-pass peak against the low-pass corner of the same code, codes 0, 8 and 15 | at least 0.8, at most 1.25 | 0.85973 |  | ff_cold | 0.85973 | 0.93852 | met on the schematic |
| band-pass peak gain, BPP - BPN against IN, codes 0, 8 and 15 | at least -7.5, at most -4.5 | -7.0671 | dB | ss_hot | -7.0671 | -5.7035 | met on the schematic |
| BPP - BPN at DC, code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim | at least -25, at most 25 |  | mV |  |  |  | not measured |
| f3 times the harmonic ramp time in tuning mode against the target table, IN's DC at VDD/2 and 0.1 V either side | at least -4, at most 4 | 2.8991 | % | ss_cold code=14 offset=0.1 | -1.6554 | 2.8991 | met on the schematic |
| supply current while tuning, more than in manual mode at the same code | at most 200 | 130.33 | uA | ff_cold code=2 offset=0.1 | 105.78 | 130.33 | met on the schematic |
| buffer offset, V_Z against the held voltage, nominal devices | at least -5, at most 5 | -0.112 | mV | ss_hot | -0.112 | -0.1 | met on the schematic |
| buffer offset, 3 sigma of 30 fixed-seed samples | at least -4, at most 4 | -3.3697 | mV | tt, 3sigma of 30 samples | -3.3697 | 3.1053 | met on the schematic |
| ratio of the upper to the lower tap step, which sets V_H against dV | at least 0.98, at most 1.02 | 1.011 |  | ff_cold | 1.0054 | 1.011 | met on the schematic |
| YREF1's load settled within 0.1 mV after a tap step | at most 50 | 33.047 | ns | tt | 20.506 | 33.047 | met on the schematic |
| held voltage's step when TRACK falls | at least -1, at most 1 | -0.081 | mV | ff_cold | -0.081 | -0.043 | met on the schematic |
| held voltage's drift over 25 us of ramps | at most 1 | 0.09 | mV | ff_cold | 0.073 | 0.09 | met on the schematic |
| buffer, ladder and bias with EN high | at most 70 | 61.448 | uA | ff_cold | 60.718 | 61.448 | met on the schematic |
| with EN low | at most 100 | 0.75622 | nA | ff_cold | 0.24629 | 0.75622 | met on the schematic |
| the kit's rppd model's thermal noise against 4kTR, at the ladder's current | at least 0.9, at most 1.1 | 1.0035 |  | ss_cold | 1.0025 | 1.0035 | met on the schematic |
| the kit's rppd model's change from -20 C to 85 C, so that its temperature coefficient is in the simulation | at least 0.5, at most 5 | 1.477 | % | ff_cold | 1.477 | 1.5422 | met on the schematic |
| drop of the YREF1 path from X2 at 2 uA in manual mode, over VDD/2 +- 0.15 V | at most 1 | 0.66992 | mV | ss_hot | 0.21378 | 0.66992 | met on the schematic |
| C_T's switch at VDD/2 + 0.15 V, its worst point | at most 300 | 291.48 | ohm | ss_hot | 85.852 | 291.48 | met on the schematic |
| capacitance left on X1 in manual mode | at most 20 | 13.993 | fF | ss_hot | 13.115 | 13.993 | met on the schematic |
| capacitance left on X2 with YREF1 in manual mode | at most 110 | 94.778 | fF | ff_cold | 89.265 | 94.778 | met on the schematic |
| gap between X2's switch opening and a tap's closing | at least 0.1 | 0.259 | ns | ff_cold | 0.259 | 0.515 | met on the schematic |
| gap between a tap's switch opening and X2's closing | at least 0.1 | 0.307 | ns | ff_cold | 0.307 | 0.598 | met on the schematic |
| YREF1 and REF on the right net in every state of AUTO, TUNE, RAMP and SEL | at most 2 | 0.005 | mV | ss_cold | 0.001 | 0.005 | met on the schematic |
| static supply current | at most 0.1 | 6.2858e-05 | uA | ss_hot | 4.3971e-05 | 6.2858e-05 | met on the schematic |
| delay at the slowest ramp, a tenth of the shortest ramp; its spread is judged by the tuning rows | at most 13 | 9.1 | ns | ss_hot | 7.045 | 9.1 | met on the schematic |
| with EN high | at most 60 | 52.669 | uA | ff_cold | 34.977 | 52.669 | met on the schematic |
| with EN low | at most 0.1 | 1.8805e-05 | uA | ss_cold | 6.3338e-06 | 1.8805e-05 | met on the schematic |
| OUT with EN low | at most 0.1 | 5.3306e-09 | V | ff_cold | 5.7019e-12 | 5.3306e-09 | met on the schematic |
| delay of a rising edge into 30 fF | at most 3 | 0.79924 | ns | ss_hot | 0.34627 | 0.79924 | met on the schematic |
| delay of a falling edge into 30 fF | at most 3 | 1.5073 | ns | ss_hot | 0.64316 | 1.5073 | met on the schematic |
| static current with A high | at most 100 | 2.1237 | nA | ff_cold | 0.00289 | 2.1237 | met on the schematic |
| static current with A low | at most 100 | 2.1282 | nA | ff_cold | 0.0028835 | 2.1282 | met on the schematic |
| static current with VDDL absent | at most 100 | 0.0099588 | nA | ss_hot | 2.0634e-05 | 0.0099588 | met on the schematic |
| Y with VDDL at 0 V: the safe state, tuning off and the manual code | at most 0.1 | 3.126e-09 | V | ss_hot | 2.3233e-12 | 3.126e-09 | met on the schematic |
| Y while VDD rises over 10 us with VDDL absent | at most 0.3 | 0.067412 | V | ss_hot | 0.047377 | 0.067412 | met on the schematic |
| Y's peak while VDDL rises from 0 over 10 us with A low | at most 0.3 | 3.4468e-06 | V | ff_cold | 2.9005e-08 | 3.4468e-06 | met on the schematic |
| VDDL at which the safe state lets go, below VDDL's least 1.08 V | at most 0.95 | 0.84168 | V | ss_cold | 0.74154 | 0.84168 | met on the schematic |
| Y after VDDL falls over 1 us with A high | at most 0.1 | 3.126e-09 | V | ss_hot | 2.3151e-12 | 3.126e-09 | met on the schematic |
| delay of a rising edge into 10 fF | at most 3 | 0.46083 | ns | ss_cold | 0.15152 | 0.46083 | met on the schematic |
| delay of a falling edge into 10 fF | at most 3 | 0.30529 | ns | ss_hot | 0.21942 | 0.30529 | met on the schematic |
| rising less falling delay | at least -1, at most 1 | 0.19557 | ns | ss_cold | -0.067901 | 0.19557 | met on the schematic |
| output swing against VDDL | at least 95 | 100 | % | tt | 100 | 100 | met on the schematic |
| static current | at most 100 | 0.0023642 | nA | ff_cold | 4.3695e-06 | 0.0023642 | met on the schematic |
| wrong DAC bits over the eight states of AUTO, TUNE and DONE | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong bits with VDDL at 0 V through level_up, which must give D0 to D3 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong bits with VDDL present and TUNE high, which must give the tuner's code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the bits' levels against the rails | at least 95 | 100 | % | ss_hot | 100 | 100 | met on the schematic |
| static current | at most 100 | 0.23491 | nA | ss_hot | 0.0004124 | 0.23491 | met on the schematic |
| VDD and VDDL current of the tuner's analog blocks and shifters with AUTO low and the logic's pins low, from a transient | at most 1 | 0.018107 | uA | ff_cold | 0.0023097 | 0.018107 | met on the schematic |
| DAC bits other than D0 to D3 with AUTO low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| error beyond the nearest code in ratio, worst of 1512 drawn cases at CLK 24, 40 and 60 MHz against the ramp model | at most 1 | 0.714 | % | tt | 0.714 | 0.714 | met |
| searches that end in ERR or without DONE, or leave DONE, CODE, TUNE or RAMP wrong, while every ramp turns | at most 0 | 0 |  | tt | 0 | 0 | met |
| trials that settle for fewer than SETTLE cycles, change the code while RAMP is high, or raise RAMP without TUNE | at most 0 | 0 |  | tt | 0 | 0 | met |
| output bits unknown during and after reset from unknown registers | at most 0 | 0 |  | tt | 0 | 0 | met |
| longest search from AUTO to DONE at CLK 24, 40 and 60 MHz | at most 200 | 175.33 | us | tt | 175.33 | 175.33 | met |
| wrong outputs or failed restarts with AUTO or RST_N low during a search, a stopped clock, and a ramp that never turns | at most 0 | 0 |  | tt | 0 | 0 | met |
| standard cells of the routed logic, fill left out | at most 499 | 1275 |  | tt | 1275 | 1275 | missed |
| worst setup slack of the routed logic at CLK 60 MHz with a 5 % derate, slow and fast Liberty | at least 0 | 1.631 | ns | tt | 1.631 | 1.631 | met |
| worst hold slack of the routed logic, slow and fast Liberty | at least 0 | 0.102 | ns | tt | 0.102 | 0.102 | met |
| violations left by detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| antenna violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
