# ferdub

ferdub is a self-calibrating 2.4 GHz frequency doubler on SKY130 at 1.8 V, for the Bluetooth-band
transmitter of a wearable sensor chip. The VCO runs at half the carrier (1.22 GHz for 2.44 GHz) so
that the power amplifier cannot pull it; ferdub squares the VCO tap in a Gilbert cell and delivers
the carrier, differentially, to the next divider. A start-up calibration nulls both Gilbert ports'
offsets, which is what keeps the fundamental 30 dB or more below the carrier at every corner and
mismatch sample (the ferdub specification, section 1).

```
                HOLD
 IN ──Rsrc──[hold T-network]┐
                            ├─ splitter (Cherry-Hooper) ─SP/SN─┬─[iso]─► port A: Gilbert quad
 REF ──────[matching sw]────┘   trim A (6 b) at its TIA inputs │
                                                               └─ followers ─RT─► port B: lower pair
                                                                  trim B (6 b) behind RT
 Gilbert loads ─GP/GN─► CML buffer ─OUTP/OUTN─► next divider (30 fF a side)
   (DC-cancel sink)                  └─[cal sw]─RC─► StrongARM ─CMP─┐
 CLK (25 MHz), EN ─► ferdub_cal (SystemVerilog SAR) ─► HOLD CAL SA± SB± CA[5:0] CB[5:0] DONE SAT
 IBIAS (a V/R current from the host) ─► bias ─► every tail, sink and DAC
```

At enable the controller holds the input at REF and, for each port in turn, switches the other
port fully with a DC step of each sign and searches that port's 6-bit trim by successive
approximation; each port's code is the mean of its two nulls, which cancels every offset behind
the Gilbert cell. 32 cycles of the 25 MHz clock, 1.28 us (the ferdub architecture, section 3).

## Layout of the repository

| path | what |
|---|---|
| `cells/*.spice` | one block a file, hand-written SPICE: `bias`, `splitter`, `follower`, `gilbert`, `buffer`, `trimdac`, `comparator`; `ferdub.spice` is the analog top the benches include, `ctl.spice` the controller's co-simulation glue |
| `rtl/` | `ferdub_cal.sv` (the calibration controller) and its one-vector wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks: `top`, `rf`, `dac`, `stab`; `host.inc` is the host's supply and V/R bias current |
| `tools/` | Python measurement code: raw-file reader and harmonics by FFT over whole periods (`ferdub_meas.py`), the RF benches' figures (`rfpost.py`), the calibration command benches (`calbench.py`) |
| `signoff/` | `ferdub.toml` (cells, benches, the project's own rows, planted faults), the locked `ferdub.limits.toml`, and `pending`, the list of what is not met or not built yet |
| `tests/` | pytest cases for the measurement code; `cases/` holds inputs written here, `faults/` the planted test bugs |
| `docs/` | `design-notes.md` (each design failure: symptom, cause, fix), `review.md` (the design review's findings and what shows each closed) |

## Set-up and use

Tools the project needs, all on this machine's image: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy (scipy and pytest are
installed by the first command below), and **`signoff`**, the machine's sign-off command. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on
`signoff/pending`.

The main job (builds the controller's image, then runs every bench of the sign-off):

    python3 -m pip install scipy pytest && make signoff

The tests:

    make test

Other targets: `make typ` runs the whole doubler at typical with a 1.22 GHz sine from a 100-ohm
source (codes at mid-scale) and prints its figures; `make cal` runs the calibration and then the
RF transient, and prints both codes and the suppression before and after calibration.
`.ci/run` does all of the above on a fresh machine.

## Results

RESULTS_TABLE
