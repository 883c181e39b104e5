# Link model

The link model stands in for the analog read path of one byte lane: eight DQ, the strobe path, the gate, the divider and the word handover. It is built from one corner's parameter file, which the block simulations of that corner write (the lane's seven corners are committed in kouread/model/sets/, written by `make params`), and it answers in two forms. The bit-by-bit form takes codes, gate_req times and phy_rst, as the logic drives them, and returns the words, fw and wstb edges of each read. The margin form gives setup and hold margins at the sampler pins and the eye height at the pad, with jitter and noise off, for comparison with the transistor lane on the same bits and codes.

Every time is in ps and every voltage in mV. Bit 0 of a read is launched at the DRAM predriver input one preamble (500 ps) after `preamble_ps`, on the same time axis as gate_req.

## Parameter files

`kouread.model.params.load(path)` reads a file and `write(data, path)` validates a dict before writing it. Both raise `ParamError` on a missing file, invalid JSON, a missing or unknown field, a wrong type, a non-finite number, a code list that does not rise from code 0, a code above the table's top code, or a code list and value list of unequal length. The CTLE step must end within 1% of 1, and capture setup plus hold must be positive. Lists come back as read-only numpy arrays (`params.channel.pulse_mv`).

| section | what the model takes from it |
|---|---|
| channel | pad pulse and FEXT pulse (sample k at start_ps + k dt_ps after the launch), pad low level; dqs_delay_ps only for the placement check below |
| rx | CTLE step (its running difference is the impulse response), corner offset of the DQ receiver, duty error on falling strobe edges; delay_ps and dqs_offset_mv are carried but not used, because the chained run holds the absolute delay and the duty error already holds the DQS offset |
| chained | DQ pad to sampler pin, DQS pad to clock pin and to gate input, code-0 offset |
| strobe, deskew, gate, dac | code tables, interpolated linearly between listed codes and extrapolated from the last two above the last listed code |
| capture | setup and hold at the sampler pins, q, wstb and fw delays from the completing edge, wstb width |

## Timing

The pad wave of a DQ is low_mv plus its bits convolved with the pad pulse and the aggressor's bits convolved with the FEXT pulse. The receiver subtracts VREF (the DAC table at the code), the corner offset and the DQ's own offset, and filters by the CTLE. Each zero crossing is carried to the sampler data pin by a fixed delay, chosen so that an ISI-free transition crossing mid-swing at the pad arrives `dq_pad_to_sampler_ps` later. The DQ's deskew (its table difference from code 0) and its injected skew are added on top.

Strobe edge k at the clock pins lies `code0_offset_ps` after the sampler-pin crossing of an ISI-free transition launched with it, plus the strobe table difference from code 0. Falling edges carry `duty_error_ps`. The gate input sees each edge `dqs_pad_to_clk_ps - dqs_pad_to_gate_ps` earlier than the clock pins at code 0. `Link.placement_error_ps` is the DQS pad time implied by `channel.dqs_delay_ps` less the one placed this way, and it should be near zero for a consistent file.

## Sampler decisions

A sampler takes the settled data level at its edge. A data crossing inside [edge - setup, edge + hold] makes the decision unsettled, and the sampler then takes the bit on the far side of the crossing: a crossing at or before the edge leaves the earlier bit, one after it lets the later bit through. Errors therefore begin exactly where either margin reaches zero. Note that a strobe a whole bit off can pass inside the aperture of the wrong bit when every crossing of a burst lies within the hold time of its edge, which only a channel with almost no ISI gives (the ideal trapezoid of `synthetic.py` does).

Noise, when set, is added to the distance of the CTLE output from the threshold at the sampling instant. Jitter moves every data crossing and every strobe edge. Both are Gaussian, drawn from `numpy.random.default_rng(seed)` of the Link, and both default to 0.

## Gate, divider and words

| step | rule |
|---|---|
| gate_en | gate_req rise and fall plus the gate table delay at the code |
| arm | `gate.arm_ps` after the rising gate_en |
| open | at the arm if the strobe at the gate input is low, otherwise at its next falling edge; the open pulse resets the divider |
| pass | every edge after the opening, until the 16th falling edge since the opening (close), the falling gate_en plus `gate.clear_ps`, or the start of phy_rst |
| freeze | the divider drops clock edges that arrive after the clear or the reset |
| bits | in order, sampler_r on rising edges and sampler_f on falling ones |
| word | every eighth bit, on the fourth falling edge of the word; q at `q_delay_ps`, wstb high from `wstb_delay_ps` for `wstb_width_ps`, fw high on the first word after an opening |

Outside the burst the strobe at the receiver output is quiet at `idle_level` (`idle="quiet"`) or toggles at seeded random intervals of 31 to 94 ps (`idle="toggle"`), before the preamble and after the postamble. A gate that is left open (gate_req held, `gate_req_fall_ps=None`) carries its count and partial word into the next read, with no open pulse, as the hardware would. `Link.reset()` clears that state. `phy_rst` is False, True (held through the read) or a (start, stop) pair.

## Use

```python
from kouread.model import params, training
from kouread.model.link import Codes, Link

link = Link(params.load("kouread/model/sets/tt_wire1.json"), skew_ps=[0.0] * 8, offset_mv=[0.0] * 8)
codes = Codes(strobe=36, gate=9, vref=[31] * 8, deskew=[0] * 8)
burst = link.read(codes, gate_req_rise_ps=0.0, gate_req_fall_ps=4000.0, preamble_ps=1100.0, bits=bits)
margins = link.margins(codes, bits)
```

| call | returns |
|---|---|
| `Link.read(codes, gate_req_rise_ps, gate_req_fall_ps, preamble_ps, bits, aggressor_bits=None, idle="quiet", strobe_cycles=16, phy_rst=False, idle_level=0)` | `Burst`: `words` (`Word`: q_ps, wstb_rise_ps, wstb_fall_ps, fw, q with one byte per DQ and bit 0 first in time, fw_ps), `open_ps`, `close_ps`, `close_cause`, `edges_ps`, `falling`, `bits` (bits taken, one row per DQ), `received()` |
| `Link.margins(codes, bits, aggressor_bits=None, noisy=False)` | `Margins`: worst setup and hold, per-DQ values, eye height about VREF at the pad, pad-to-sampler delay per DQ |
| `Link.sampled_levels_mv(codes, bits)` | receiver-input level that each sampler sees at each edge |
| `bathtub.bathtub(link, codes, bits, offsets_ps, jitter_ps, noise_mv)` | error rate against strobe offset, Gaussian tails on each bit's margins; `opening_ps(rate)` |
| `bathtub.error_rate(...)` | `Estimate` at the codes, with `line()` naming the sigmas |
| `bathtub.plot(tub, "doc/plots/bathtub_tt.png", marks={"setup": 25.2, "hold": 22.2})` | the bathtub with the noise-free model margins and the transistor margins marked |
| `training.coarse_train(link, codes, timing, pattern)` | coarse strobe code, the first code that the strobe sweeps keep runs from, the window, and the passes and count of passing DQ at every fourth code; None without a byte vote |
| `training.coarse_choice(counts)` | the same choice from the counts alone |
| `training.vref_train(link, codes, timing, pattern=None, aggressor_bits=None, window_codes=W, final=True)` | VREF per DQ from the search points, the offset of the last try, and a clipped or no-window cause |
| `training.strobe_train(link, codes, timing, pattern=None, aggressor_bits=None, reference=None)` | strobe code, deskew codes, window, causes |
| `training.residual_skew_ps(link, deskew)` | spread of injected skew plus deskew over the eight DQ |

`bits` is an array of eight rows of 2 × strobe_cycles bits. `aggressor_bits` has as many bits as a row, launched with them, either one row for all DQ or one row each. A read takes about 1 ms when its bits and thresholds were seen before and about 3 ms otherwise.

The training forms follow the logic's steps, and a trial passes on a DQ when every read of it gives four words, the first flagged, carrying its pattern with bit 0 on the first edge. Strobe, deskew and VREF trials take the four PRBS7 reads of `training_reads()`, 128 bits, each DQ at its own phase.

The coarse step reads the training character at strobe codes 0 to 124 in steps of 4 and counts the DQ that pass at each. Its code is the middle of the longest run of codes at the highest count (the earlier run on a tie), since with skew the byte vote's middle can lie outside a late or early DQ's eye. It fails when no code passes on 5 DQ. The window is the span of the codes that pass on 5 DQ plus one step.

The strobe search sweeps all 128 codes and keeps each DQ's run of passes from the reference on (`run_edges`), which the logic sets one coarse step before the coarse step's run. It parks one code before the latest early edge, steps the deskew of every DQ that still passes there until it fails, sweeps again and centres on the common window as (left + right + 1) / 2.

The VREF search sweeps all 64 codes at the strobe centre moved d codes each way, lower point first, and takes the first and last code of each DQ's run of passes that holds its current VREF code (`run_edges` with `keep_short`, which keeps a run wholly short of the code until a later run starts). Stray passes near code 0 or 63 outside that run are ignored. With `final=False` (the logic's first search, whose points can lie outside a skewed DQ's eye) it takes the first and last pass instead. The lower run's middle becomes the DQ's code at once, as in the logic, and after the upper point the code is (sum of the four + 2) / 4. d is 8/32 of the strobe window W first. While a run touches code 0 or 63, the search moves out to 12, 14 and then 15 32nds of W (`search_offsets`), and a run still touching an end there is clipped. A try before the last stops at its first trial when any DQ passes at code 0. `quarter_codes`, when W is not given, sets W to four times it. A DQ with no run at one of the two points gets the no-window cause; with `final=False` it takes the middle of the range it has.

## Tests

The tests in `tests/test_model_*.py` use the synthetic set of `synthetic.py`, whose values are given in its docstring, so that every answer can be worked by hand.

| file | what it holds |
|---|---|
| test_model_params.py | round trip and 33 broken sets that must fail |
| test_model_link.py | crossings of an ideal pulse, CTLE ramp, offset, deskew, skew, FEXT, strobe and duty moves of the margins, worst picking in both orders, eye height, sampler rule, noise against its Gaussian tail |
| test_model_gate.py | nominal words and wstb times, bit 0 on sampler_r, late gates, toggling idle, short bursts with and without the clear, phy_rst |
| test_model_jitter.py | 1 ps of jitter on 128 bits costs 3.3 ps of worst margin, as the largest of about 64 Gaussian draws says |
| test_model_training.py | run edges, PRBS7 trial reads, the coarse choice with runs in both orders and its code inside every DQ's eye where the vote's middle is not, VREF follows ±12 mV of offset within one DAC step on a 170 mV eye and moves out while clipped, a centre-only search does not, stray passes at code 0 or 63 outside the run are ignored while a clipped run below, above or through the start code sets the cause, deskew removes ±15 ps of skew |
| test_model_bathtub.py | Gaussian tails, deterministic window, noise tail, plot |
| test_model_lossy.py | training and an error-free read on a lossy channel with a peaking CTLE |
