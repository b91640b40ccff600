.. Typed out by scripts/datasheet_plots.py from signoff run signoff/texvell.toml in the .ci/run of commit f6b4040 (spec stage ended 2026-12-26 02:28 UTC), with the offset rows from signoff sim of the offset bench of commit 1ad3bf4 (2026-12-26 02:37 UTC).

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 8

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
   * - -3 dB corner at code 0
     - at most 6
     - 1.618
     - 2.247
     - 3.172
     - MHz
   * - -3 dB corner at code 15
     - at least 15
     - 16.95
     - 23.1
     - 29.8
     - MHz
   * - smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution)
     - at least 1
     - 2.531
     - 3.574
     - 3.708
     - %
   * - largest distance from any frequency in 6 to 15 MHz to the nearest code's corner
     - at most 25
     - 11.49
     - 17.73
     - 18.17
     - %
   * - gain at 100 kHz, at every code
     - at least -0.5, at most 0.5
     - -0.02866
     - -0.01585 to 0.002039
     - 0.09141
     - dB
   * - peaking above the 100 kHz gain, at every code
     - at most 1
     - 0.1147
     - 0.1843 to 0.5666
     - 0.7041
     - dB
   * - input-referred noise from 10 kHz to 10 MHz at code 8, from .noise
     - at most 200
     - 58.42
     - 72.18
     - 94.98
     - uVrms
   * - input-referred noise from 10 kHz to 10 MHz at code 8 (stretch)
     - at most 100
     - 58.42
     - 72.18
     - 94.98
     - uVrms
   * - THD for 0.5 Vpp at 1 MHz, code 8
     - at most -40
     - -63.95
     - -60.63
     - -51.47
     - dBc
   * - output offset at code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim
     - at least -25, at most 25
     - -9.767
     - -9.727 to 8.394
     - 9.646
     - mV
   * - supply power at typical and code 8
     - at most 3.6
     - 3.319
     - 3.319
     - 3.319
     - mW
   * - PSRR at 100 kHz from VDD to the output, code 8 (stretch)
     - at least 40
     - 53.72
     - 54.28
     - 62.97
     - dB
   * - a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical
     - at least 20
     - 32.81
     - 32.81
     - 32.81
     - dB
   * - a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8
     - at least 20
     - 31.37
     - 32.81
     - 34.59
     - dB
   * - overshoot of the loop for a 100 mV input step at code 15
     - at most 15
     - 10.57
     - 11.69
     - 12.77
     - %
   * - output against input 20 us after a 1 us supply ramp, code 8
     - at most 25
     - 0.081
     - 0.493
     - 0.81
     - mV
   * - model against transistors on the -3 dB corner at code 8
     - at most 5
     - 3.104
     - 3.431
     - 3.865
     - %
   * - OUT from IN 20 us after a 20 us square overload between VSS and VDD through 50 ohm at code 0, from a dead chip
     - at most 25
     - 1.76
     - 1.76
     - 2.772
     - mV
   * - OUT's peak-to-peak over the last 5 us of the same run
     - at most 10
     - 0
     - 0
     - 0
     - mV
   * - band-pass peak against the low-pass corner of the same code, codes 0, 8 and 15
     - at least 0.8, at most 1.25
     - 0.8597
     - 0.8708 to 0.9224
     - 0.9385
     - 
   * - band-pass peak gain, BPP - BPN against IN, codes 0, 8 and 15
     - at least -7.5, at most -4.5
     - -7.067
     - -6.726 to -6.103
     - -5.703
     - dB
   * - BPP - BPN at DC, code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim
     - at least -25, at most 25
     - -13.53
     - -11.91 to 12.85
     - 14.14
     - mV
   * - f3 times the harmonic ramp time in tuning mode against the target table, IN's DC at VDD/2 and 0.1 V either side
     - at least -4, at most 4
     - -1.655
     - 
     - 2.899
     - %
   * - supply current while tuning, more than in manual mode at the same code
     - at most 200
     - 105.8
     - 
     - 130.3
     - uA
   * - buffer offset, V_Z against the held voltage, nominal devices
     - at least -5, at most 5
     - -0.112
     - -0.103
     - -0.1
     - mV
   * - buffer offset, 3 sigma of 30 fixed-seed samples
     - at least -4, at most 4
     - -3.37
     - -3.37 to 3.105
     - 3.105
     - mV
   * - ratio of the upper to the lower tap step, which sets V_H against dV
     - at least 0.98, at most 1.02
     - 1.005
     - 1.008
     - 1.011
     - 
   * - YREF1's load settled within 0.1 mV after a tap step
     - at most 50
     - 20.51
     - 33.05
     - 33.05
     - ns
   * - held voltage's step when TRACK falls
     - at least -1, at most 1
     - -0.081
     - -0.061
     - -0.043
     - mV
   * - held voltage's drift over 25 us of ramps
     - at most 1
     - 0.073
     - 0.089
     - 0.09
     - mV
   * - buffer, ladder and bias with EN high
     - at most 70
     - 60.72
     - 61.08
     - 61.45
     - uA
   * - with EN low
     - at most 100
     - 0.2463
     - 0.5125
     - 0.7562
     - nA
   * - the kit's rppd model's thermal noise against 4kTR, at the ladder's current
     - at least 0.9, at most 1.1
     - 1.003
     - 1.003
     - 1.004
     - 
   * - the kit's rppd model's change from -20 C to 85 C, so that its temperature coefficient is in the simulation
     - at least 0.5, at most 5
     - 1.477
     - 1.513
     - 1.542
     - %
   * - drop of the YREF1 path from X2 at 2 uA in manual mode, over VDD/2 +- 0.15 V
     - at most 1
     - 0.2138
     - 0.3571
     - 0.6699
     - mV
   * - C_T's switch at VDD/2 + 0.15 V, its worst point
     - at most 300
     - 85.85
     - 147.3
     - 291.5
     - ohm
   * - capacitance left on X1 in manual mode
     - at most 20
     - 13.11
     - 13.54
     - 13.99
     - fF
   * - capacitance left on X2 with YREF1 in manual mode
     - at most 110
     - 89.27
     - 92.24
     - 94.78
     - fF
   * - gap between X2's switch opening and a tap's closing
     - at least 0.1
     - 0.259
     - 0.354
     - 0.515
     - ns
   * - gap between a tap's switch opening and X2's closing
     - at least 0.1
     - 0.307
     - 0.415
     - 0.598
     - ns
   * - YREF1 and REF on the right net in every state of AUTO, TUNE, RAMP and SEL
     - at most 2
     - 0.001
     - 0.002
     - 0.005
     - mV
   * - static supply current
     - at most 0.1
     - 4.397e-05
     - 5.158e-05
     - 6.286e-05
     - uA
   * - delay at the slowest ramp, a tenth of the shortest ramp; its spread is judged by the tuning rows
     - at most 13
     - 7.045
     - 8.057
     - 9.1
     - ns
   * - with EN high
     - at most 60
     - 34.98
     - 46.38
     - 52.67
     - uA
   * - with EN low
     - at most 0.1
     - 6.334e-06
     - 1.619e-05
     - 1.88e-05
     - uA
   * - OUT with EN low
     - at most 0.1
     - 5.702e-12
     - 6.226e-10
     - 5.331e-09
     - V
   * - delay of a rising edge into 30 fF
     - at most 3
     - 0.3463
     - 0.4793
     - 0.7992
     - ns
   * - delay of a falling edge into 30 fF
     - at most 3
     - 0.6432
     - 0.9217
     - 1.507
     - ns
   * - static current with A high
     - at most 100
     - 0.00289
     - 0.6548 to 0.6548
     - 2.124
     - nA
   * - static current with A low
     - at most 100
     - 0.002884
     - 0.6546 to 0.6546
     - 2.128
     - nA
   * - static current with VDDL absent
     - at most 100
     - 2.063e-05
     - 0.001577
     - 0.009959
     - nA
   * - Y with VDDL at 0 V: the safe state, tuning off and the manual code
     - at most 0.1
     - 2.323e-12
     - 3.945e-10 to 3.945e-10
     - 3.126e-09
     - V
   * - Y while VDD rises over 10 us with VDDL absent
     - at most 0.3
     - 0.04738
     - 0.05828 to 0.05828
     - 0.06741
     - V
   * - Y's peak while VDDL rises from 0 over 10 us with A low
     - at most 0.3
     - 2.9e-08
     - 1.835e-06 to 1.835e-06
     - 3.447e-06
     - V
   * - VDDL at which the safe state lets go, below VDDL's least 1.08 V
     - at most 0.95
     - 0.7415
     - 0.7775 to 0.7775
     - 0.8417
     - V
   * - Y after VDDL falls over 1 us with A high
     - at most 0.1
     - 2.315e-12
     - 3.945e-10 to 3.945e-10
     - 3.126e-09
     - V
   * - delay of a rising edge into 10 fF
     - at most 3
     - 0.1515
     - 0.2543
     - 0.4608
     - ns
   * - delay of a falling edge into 10 fF
     - at most 3
     - 0.2194
     - 0.2467
     - 0.3053
     - ns
   * - rising less falling delay
     - at least -1, at most 1
     - -0.0679
     - 0.007523
     - 0.1956
     - ns
   * - output swing against VDDL
     - at least 95
     - 100
     - 100
     - 100
     - %
   * - static current
     - at most 100
     - 4.37e-06
     - 0.0003209 to 0.0003209
     - 0.002364
     - nA
   * - wrong DAC bits over the eight states of AUTO, TUNE and DONE
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - wrong bits with VDDL at 0 V through level_up, which must give D0 to D3
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - wrong bits with VDDL present and TUNE high, which must give the tuner's code
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - the bits' levels against the rails
     - at least 95
     - 100
     - 100
     - 100
     - %
   * - static current
     - at most 100
     - 0.0004124
     - 0.03374
     - 0.2349
     - nA
   * - VDD and VDDL current of the tuner's analog blocks and shifters with AUTO low and the logic's pins low, from a transient
     - at most 1
     - 0.00231
     - 0.007129
     - 0.01811
     - uA
   * - DAC bits other than D0 to D3 with AUTO low
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - error beyond the nearest code in ratio, worst of 1512 drawn cases at CLK 24, 40 and 60 MHz against the ramp model
     - at most 1
     - 0.714
     - 0.714
     - 0.714
     - %
   * - searches that end in ERR or without DONE, or leave DONE, CODE, TUNE or RAMP wrong, while every ramp turns
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - trials that settle for fewer than SETTLE cycles, change the code while RAMP is high, or raise RAMP without TUNE
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - output bits unknown during and after reset from unknown registers
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - longest search from AUTO to DONE at CLK 24, 40 and 60 MHz
     - at most 200
     - 175.3
     - 175.3
     - 175.3
     - us
   * - wrong outputs or failed restarts with AUTO or RST_N low during a search, a stopped clock, and a ramp that never turns
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - standard cells of the routed logic, fill left out
     - at most 499
     - 1275
     - 1275
     - 1275
     - 
   * - worst setup slack of the routed logic at CLK 60 MHz with a 5 % derate, slow and fast Liberty
     - at least 0
     - 1.631
     - 1.631
     - 1.631
     - ns
   * - worst hold slack of the routed logic, slow and fast Liberty
     - at least 0
     - 0.102
     - 0.102
     - 0.102
     - ns
   * - violations left by detailed routing
     - at most 0
     - 0
     - 0
     - 0
     - 
   * - antenna violations of the routed logic
     - at most 0
     - 0
     - 0
     - 0
     - 
