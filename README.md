# Espel

Espel is a 3.3 V GPIO output driver hard macro on IHP SG13G2. At every wake-up it measures the
strength of its own sg13_hv NMOS and PMOS devices with two switched-capacitor detectors, turns the
two cycle counts into 3-bit drive codes, and enables 4 to 11 output units on each side, so that the
20 to 80 percent edge rate into 10 pF stays between 1.0 and 2.0 V/ns at every process corner,
supply (VDD 1.08 to 1.32 V, VDDIO 3.0 to 3.6 V) and junction temperature (-40 to 105 C).

```
            VDD domain (sg13_lv)                                  VDDIO domain (sg13_hv)

 CLK ----> clock gate --GCLK--> espel_phase --PH1,PH2,STB--+
 PD -----+                                                 |
 RESETB -+--> espel_ctrl (SystemVerilog)                   v
              step counter, encoders,  <--CMPN,CMPP-- espel_comp x2 <--ACCN,ACCP-- espel_ndet, espel_pdet
              code latch, READY                                    (diode, rppd divider, Cs, Ca, Cd)
                |--DET_EN--------------------------> espel_ls --> stack enable (sg13_hv PMOS)
                |--HOLD, CLR, SHARE, CNT-----------> detector switches, phase enable
                +--> Ncode[2:0], Pcode[2:0], READY
 DOUT ---------------> espel_ls x9 (DOUT, READY, DET_EN, codes) --> espel_predrv --> espel_out --> PAD
 VREFN, VREFP -------> detectors (accumulator hold level and comparator threshold)
```

espel_core holds the two detectors, the two StrongARM comparators and the phase generator. The
logic runs as RTL under ngspice's d_cosim with Icarus in the whole-circuit benches, and as its
synthesised sg13g2 netlist in transistors in the current benches.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| DOUT | in | VDD | data to the pad |
| PD | in | VDD | power-down, active high; clears the sequence and READY, holds the codes |
| RESETB | in | VDD | reset, active low; also sets both codes to 4 |
| CLK | in | VDD | 20 MHz detection clock; may run during power-down |
| VREFN, VREFP | in | analog | detector references, 0.55 V DC |
| PAD | out | VDDIO | driver output; load 2 pF, then 20 ohm, then 10 pF |
| Ncode[2:0], Pcode[2:0] | out | VDD | drive codes; 0 adds no segment, 7 adds all three |
| READY | out | VDD | both codes latched, pad enabled |
| VDD, VDDIO, VSS | supply | | 1.2 V core, 3.3 V I/O, common ground |

## Results

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss
is on the pending list, signoff/pending, which CI prints.

Run the whole circuit at typical (tt, 27 C, VDD 1.2 V, VDDIO 3.3 V), which prints the codes, the
READY time and both edge rates:

    make typical

Pass the tests (the project's own tests of its measurement scripts, then `signoff run` on every
configuration in signoff/):

    make test

Both build the logic from source first (Icarus image for d_cosim, Yosys netlist, transistor
netlist). The detector and driver sweeps that set the encoder tables run outside CI with
`make sweep-detector` and `make sweep-driver`, and `tclsh scripts/encoder_fit.tcl` fits the tables.

## Documents

doc/detector.rst gives the detector design and its sweep, doc/design_review.rst the review of the
plan, doc/failures.rst the design failures met and their fixes, and doc/cpu_time.rst the CPU time of
each bench.
