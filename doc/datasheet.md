# apatite-monitor datasheet

apatite-monitor is a laser-bias monitor for SKY130, delivered as a hard macro. It reads 0 to 5 mA of laser bias on the driver's 10 ohm low-side shunt and drives the module ADC with 1.0 V at full scale (200 mV/mA), referred to the Kelvin line (KELV) from the shunt's low terminal. A closed-loop chopper amplifier removes its own offset and 1/f noise, a sampled integrate-and-dump filter takes out the chopper ripple, and a rail-to-rail buffer drives the ADC's 2 pF sampling load. A 7-bit log-spaced gain code is set once by the production trim. The offset is not trimmed.

## 1 Function

The shunt voltage between INP and KELV is amplified by G(k) = 17.2 (23.8/17.2)^(k/127), where k is the code on TRIM[6:0], so that

    OUT = KELV + G(k) (I Rshunt + Vos) + ripple + noise

with Vos the chopped input offset. Code 59 gives G = 20.00 and 200 mV/mA on a 10 ohm shunt. The step between codes is 0.256 %, so the trim reaches a 8.5 ohm shunt at code 122 or 123 and a 11.5 ohm shunt at code 4. The chopper runs on CLK. CH1 swaps the input and the feedback tap at the pair's gates inside the loop, and the output choppers demodulate at the cascode sources. Two pairs of capacitors integrate VA over alternate whole chop periods, and each pair drives VF for the next period while the other integrates, so OUT is updated once a period and the ripple at fchop and its odd harmonics is notched out.

The block diagram is given below. Every arrow is a transistor-level connection.

```
 INP ──┐   ┌───────────── apatite_amp (closed loop, gain 17.2 to 23.8) ───────────┐
       │   │ core: CH1, lvt PMOS pair ─ fold: CH2, CH3, folded cascode ─ cs ─┬─ VA ─► filt ─ VF ─► buf ─► OUT
 KELV ─┼───┤  ▲                                                              │       (Rs, two pairs   (2 pF to
       │   │  └─ FB ◄── fb: res_high_po string, 128-tap log segment, tree ◄──┘        of 8 pF)        KELV)
       │   └─────────────────────────────────────────────────────────────────────┘
 CLK ──► clkgen (delay, non-overlap) ─► P1 P1B P2 P2B to CH1, CH2, CH3
 CLK, RST_N ─► seq (SystemVerilog, sky130_fd_sc_hd) ─► S1A S1B S2A S2B D1 D2 to filt
 IBIAS ─► bias ─► every block          TRIM[6:0] ─► fb
```

## 2 Ports

The macro has the ports below. Levels are referred to VSS unless stated otherwise.

| Port      | Direction | Range                  | Function                                                 |
|-----------|-----------|------------------------|----------------------------------------------------------|
| VDD       | supply    | 1.62 to 1.98 V         | Analog and logic supply                                  |
| VSS       | supply    | 0 V                    | Ground                                                   |
| INP       | input     | KELV to KELV + 57.5 mV | Shunt high terminal, sensed                              |
| KELV      | input     | 0 to 100 mV            | Kelvin line from the shunt's low terminal, ADC reference |
| OUT       | output    | 0.04 to 1.15 V         | Reading, 200 mV/mA above KELV at the trimmed gain        |
| IBIAS     | input     | 2 uA into the pin      | Bias reference, sunk by an NMOS diode                    |
| CLK       | input     | 100 kHz, 0 to VDD      | Chop clock, 50 % duty, 1 ns edges                        |
| RST_N     | input     | 0 to VDD               | Sequencer reset, active low                              |
| TRIM[6:0] | input     | 0 to VDD, static       | Gain code k                                              |

The feedback string's current (up to 10 uA) leaves through KELV. When CLK stops, the sequencer holds its state and OUT keeps its last reading.

## 3 Operating conditions

Every row of section 4 is judged at the corners below, unless the row names fewer.

| Corner | Process | VDD    | Temperature | Resistors and capacitors |
|--------|---------|--------|-------------|--------------------------|
| tt     | tt      | 1.8 V  | 27 C        | nominal                  |
| ss     | ss      | 1.62 V | -40 C       | high                     |
| ff     | ff      | 1.98 V | 85 C        | low                      |
| sf     | sf      | 1.62 V | -40 C       | nominal                  |
| fs     | fs      | 1.62 V | -40 C       | nominal                  |

Some rows add conditions at each corner. The offset and ripple rows take ten fixed-seed mismatch samples at tt, ff, sf and fs, and the low-voltage rows the same ten samples at ss at -40 C and 85 C. The stability rows run at -40, 27 and 85 C, the held reading line at -40 and 85 C after a trim at 27 C and 1.8 V, and the trimmed line with 8.5 and 11.5 ohm shunts at 27 C and 1.8 V.

The benches drive the macro as its users will. The input is a 10 ohm shunt (8.5 and 11.5 ohm where a row says) fed by a current source, KELV is driven through 1 ohm, CLK comes from a source with 1 ns edges through 50 ohm, IBIAS from a 2 uA source, and OUT is loaded with 2 pF to KELV. Offset and ripple are taken over whole chop periods after settling.

## 4 Performance

@@TABLE@@

## 5 Typical curves

@@CURVES@@

## 6 Production trim

The trim forces 0.5 mA and 4.5 mA through the shunt at 27 C and 1.8 V with the default code 59, fits the slope, chooses the code whose log-law gain brings the slope to 200 mV/mA, applies it and retests once. It corrects gain only. The code is then held over supply and temperature. The trim command (`python3 -m apatite.trimbench`, run by the sign-off tool at each corner) does this on the transistors, and its reading rows are those of section 4.

## 7 Real-number model

model/apatite_model.sv is a SystemVerilog model of the whole macro with real-valued ISHUNT, KELV and OUT, the sequencer's own RTL inside it, the chopper phases, the filter's break-before-make drivers, and two integrate-and-dump pairs that average the amplifier's output over their windows. Its parameters are read at time 0 from a file given by +params=FILE, which the model bench writes from block runs at the corner: the closed-loop gain of each of the 128 codes (the feedback network's fraction at every code and the loop gain found from the amplifier's own transfer), the chopped offset (the mean of the two static chopper states), the filter and buffer error at three levels of VF, the ripple at OUT, and the white-noise density from .noise. Without the file the model holds the design values. It uses no continuous-time construct, so it runs in Icarus Verilog and Verilator alike.

| Parameter      | Block run                                                         |
|----------------|-------------------------------------------------------------------|
| gain (128)     | Feedback network alone at each code, with the amplifier's loop gain at code 59 |
| vos            | Closed-loop amplifier, choppers held in each state, five currents |
| error (3 levels), ripple_pp | Filter, buffer, sequencer and clock generator, VA at 0.25, 2.5 and 5 mA levels |
| noise_density  | .noise of the closed-loop amplifier with the choppers static, at fchop, times sqrt(pi^2/8) |
| chop_delay, chop_gap, bbm | Design values 25, 3 and 5 ns; the clkgen and filter rows of section 4 hold their ranges |

@@MODEL@@

## 8 Sequencer

The sequencer (rtl/apatite_seq.sv) holds a two-bit Johnson counter. Bit 1 is clocked on the rising CLK edge and bit 0 on the falling edge, so every half period has its own state and each edge changes one bit. The outputs are decoded from the state alone, as the table shows.

| Half period | CLK  | State b1 b0 | Integrating | Driving VF |
|-------------|------|-------------|-------------|------------|
| H0          | high | 00          | S1A         | D2         |
| H1          | low  | 01          | S1B         | D2         |
| H2          | high | 11          | S2A         | D1         |
| H3          | low  | 10          | S2B         | D1         |

RST_N low forces state 00 at once. The filter's drivers close a switch at least 5 ns after the one that it replaces has opened, and the chopper phases change 15 to 40 ns after the CLK edge.

@@SEQ@@

## 9 Layout

The input core (apatite_core: CH1, the pair and its tail) is drawn in Magic from layout/apatite_core.tcl, 47.25 um by 126.90 um, with the pair in common-centroid rows with end dummies, CH1 mirrored with half-size dummies, matched clock lines and guard rings. It is DRC clean, matches its schematic in LVS, and every bench that holds the core simulates its extracted netlist (capacitance only, 1126 fF of wiring). The other blocks are not drawn yet, so their figures come from their schematics. The device area of all blocks is about 75 700 um2 (README, section 5).

![Input core layout](apatite_core_layout.png)

## 10 Open items

@@OPEN@@
