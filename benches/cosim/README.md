# Wake sequencer co-simulation

## 1. Design

The fragment `sequencer.inc` places the RTL of `wake_sequencer` in an ngspice deck. The RTL runs in Icarus Verilog inside the XSPICE model `d_cosim` (`simulation="ivlng"`), which loads the compiled image `build/rtl/wake_sequencer_cosim.vvp`. Analog inputs are converted by an `adc_bridge` with its threshold at vdd/2 and a delay of 100 ps. The RTL outputs leave `d_cosim` 1 ns after the Verilog event and are driven by a `dac_bridge` between 0 and `{vdd}` with 1 ns edges. The boost and settle counts are tied to 32 and 48 by digital pull-up and pull-down sources.

The deck must define the parameter `vdd`. The path `$ROOT` in `sim_args` is replaced by the project root before the run.

## 2. Nodes

The fragment connects to the deck through the following nodes.

| Node | Direction | Function |
|---|---|---|
| clk_a | input | 10 MHz sequencer clock |
| rst_n_a | input | asynchronous reset, active low |
| sleep_a | input | power-down request |
| pd_a | output | power-down to the macro |
| boost_a | output | bias boost |
| reset_a | output | feedback reset |
| ready_a | output | high once the reset is released |

Internal nodes and instances start with `seq_` and `aseq` to avoid clashes with the deck.

## 3. Vector bit order

The wrapper `rtl/wake_sequencer_cosim.sv` has one input and one output vector. Scalar ports are avoided because Verilator's `vlnggen` reorders them, and a single vector per direction keeps one bit order for both co-simulators. The first node of a `d_cosim` bracket list drives the MSB, as listed below.

| d_cosim pin | Wrapper bit | Sequencer pin |
|---|---|---|
| input 0 | sequencer_in[14] | clk |
| input 1 | sequencer_in[13] | rst_n |
| input 2 | sequencer_in[12] | sleep |
| inputs 3 to 8 | sequencer_in[11:6] | boost_cycles[5:0] |
| inputs 9 to 14 | sequencer_in[5:0] | settle_cycles[5:0] |
| output 0 | sequencer_out[3] | pd |
| output 1 | sequencer_out[2] | boost |
| output 2 | sequencer_out[1] | reset |
| output 3 | sequencer_out[0] | ready |

## 4. Build

The image is built from the project root with the kit's cell models, which supply the clock gate `sg13g2_slgcp_1`.

```sh
mkdir -p build/rtl
iverilog -g2012 -s wake_sequencer_cosim -o build/rtl/wake_sequencer_cosim.vvp \
    rtl/wake_sequencer_cosim.sv rtl/wake_sequencer.sv \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
```

The option `-s wake_sequencer_cosim` is required. Without it every unused kit cell becomes a top-level module, and `ivlng` binds to the first of them. Icarus reports "sorry: ifnone with an edge-sensitive path" for the kit's specify blocks, which is harmless.

ngspice 45 finds `ivlng.so`, `ivlng.vpi` and `libvvp.so` in `/usr/local/lib/ngspice` by itself, and `d_cosim` is part of `digital.cm`, which the standard `spinit` loads. No `codemodel` line or library path is needed in the deck.

## 5. Demo

`demo.sp` drives the fragment with a 10 MHz clock, releases `sleep` at 2 us and raises it again at 12 us. Each output is loaded with 10 fF. It is run from a scratch folder with `$ROOT` replaced:

```sh
sed "s|\$ROOT|$PWD|g" benches/cosim/sequencer.inc > $SCRATCH/sequencer.inc
cp benches/cosim/demo.sp $SCRATCH/
cd $SCRATCH && ngspice -b demo.sp
```

The deck ends with `demo: PASS` when the edges below fall within its limits. The measured values are given in the following table (threshold 0.6 V).

| Event | Time | Note |
|---|---|---|
| sleep falls | 2.0005 us | |
| pd falls, boost rises | 2.2122 us | third clock edge after sleep falls, 2.12 cycles |
| boost falls | 5.4122 us | 32.00 cycles of boost |
| reset falls, ready rises | 10.2122 us | 48.00 cycles of settle |
| sleep rises | 12.0005 us | |
| pd and reset rise, ready falls | 12.0022 us | 1.65 ns after sleep |

The wake-up latency is two to three clock cycles, depending on where sleep falls within the clock period.

## 6. Limitations

- ngspice lowercases the `sim_args` string. The substituted root must not contain capitals, or the image is not found.
- Icarus can run only one simulation per ngspice process ("This VVP simulation has already run and can not be reused"). A second analysis in the same run, including an `op` before a `tran`, sees a `d_cosim` with no ports and either hangs or runs without logic.
- `d_cosim` starts every output at 0. The RTL levels reach the outputs about 1.5 ns into a transient, and an `op` sees all four outputs low.
- A missing or wrong image does not stop ngspice. It shows only as "mismatched XSPICE/co-simulator input counts" in the log.

## 7. Bank sequencer

The fragment `bank_sequencer.inc` places the RTL of `bank_sequencer` in a deck in the same way, from the image `build/rtl/bank_sequencer_cosim.vvp` that `make rtl` builds. The bridges, the delays and the counts of 32 and 48 are those of `sequencer.inc`. Its internal nodes and instances start with `bseq_` and `abseq`. Because Icarus runs once per ngspice process, a deck includes one of the two fragments only.

The fragment connects to the deck through the following nodes.

| Node | Direction | Function |
|---|---|---|
| clk_a, rst_n_a, sleep_a | input | as for `sequencer.inc` |
| code0_a to code3_a | input | ib_code[0] to ib_code[3] |
| exp0_a to exp3_a | input | bias_exp[0] to bias_exp[3] |
| pd_a, boost_a, reset_a, ready_a | output | as for `sequencer.inc` |
| ibc0_a to ibc3_a | output | registered code to the bias generator, bits 0 to 3 |

The wrapper `rtl/bank_sequencer_cosim.sv` has the input vector `bank_in[22:0]` and the output vector `bank_out[7:0]`, in the bit order below.

| Wrapper bits | Sequencer pins |
|---|---|
| bank_in[22], bank_in[21], bank_in[20] | clk, rst_n, sleep |
| bank_in[19:16] | ib_code[3:0] |
| bank_in[15:12] | bias_exp[3:0] |
| bank_in[11:6] | boost_cycles[5:0] |
| bank_in[5:0] | settle_cycles[5:0] |
| bank_out[7], bank_out[6], bank_out[5], bank_out[4] | pd, boost, reset, ready |
| bank_out[3:0] | code[3:0] |

`bank_demo.sp` sets bias_exp to 3 and releases rst_n at 100 ns with ib_code at 0, and sleep falls inside the count. pd falls at the 13th rising clock edge after rst_n (two edges of the reset synchronizer, the count of 8 and the three edges of wake_sequencer). ib_code then changes to 1 in ACTIVE at 10 us, and the deck checks that pd rises at the second edge, that ibc0_a rises at the third and that pd falls again 8 + 3 edges later. It is run like `demo.sp` and ends with `bank_demo: PASS`.
