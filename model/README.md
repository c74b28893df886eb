# Real-number model

`mocspan_model` wraps the synthesisable `mocspan_logic` in the converter's charge equations. Each channel's TOP samples VIN with the sampler's pedestal when TRACK falls, or VCM through the replica when TIE falls, and then moves by the weight of every bottom plate that switches: the MSB A and B halves, the trim bank (which moves by (2c - 31) half steps of a code when APPLY rises) and the half-step unit. H and the auxiliary arrays are released at VCM, and the arrays move by their 8, 4, 2 and 1 steps. When the mux connects a node to INN, that node takes the share fraction of the gate's difference to it and the switch's injection. A comparator decides high when INP - INN, plus its seeded Gaussian noise, exceeds its offset. Each channel draws its noise from its own generator (splitmix64 with Box-Muller), seeded from `seed` and the channel number, so the codes do not depend on the order in which a simulator runs the channels at one edge. The offset on H is the untrimmed offset, and with INN on an array it moves by the calibration bench's low, mid and high points, interpolated over INN. The logic runs its own offset search at enable, so the trimmed offset comes out of the search.

You build the command-run top with `make model`, which compiles the same sources twice: with Verilator into `build/model/model_run` and with Icarus into `build/model/model_run.vvp`. The benches run the Verilator binary, which converts a 2210-sample ramp in about 11 ms against about 1.2 s in Icarus. The Icarus program is kept so that the model tests can check that both builds give the same codes. The Verilator build treats every warning as an error except the ones listed in `mk/model.mk`. The logic testbench (`make logic-bench`) runs the same model with ideal parameters in Icarus.

## Parameters

A voltage is in volts and a step in auxiliary LSB. A step's weight is its ideal voltage plus the steps bench's error figure, over `aux_lsb` (`mocspan.model.step_weight`). Names ending in `_k` exist once for each channel (k = 0 to 2), and names ending in `_j` once for each auxiliary array (j = 0 for U, 1 for D).

| Name | Ideal | Unit | Source |
|---|---|---|---|
| pedestal_mid | 0 | V | sampler bench, pedestal_0v5_mv |
| pedestal_slope | 0 | V/V | sampler bench, pedestal_1v_mv less pedestal_0v_mv over 1 V |
| vcm | 0.5 | V | reference bench, vcm_v |
| aux_lsb | 1/128 | V | steps bench, aux_lsb_mv |
| msb_a_up_k, msb_a_down_k | 32 | aux LSB | steps bench, msb_a_up_error_lsb, msb_a_down_error_lsb |
| msb_b_up_k, msb_b_down_k | 16 | aux LSB | steps bench, msb_b_up_error_lsb, msb_b_down_error_lsb |
| aux_N_up_j, aux_N_down_j (N = 8, 4, 2, 1) | N | aux LSB | steps bench, aux_N_up_error_lsb, aux_N_down_error_lsb |
| share_fraction | 0 | | mux bench, share_fraction |
| inject_step | 0 | V | mux bench, inject_step_mv |
| offset_k | 0 | V | calibration bench, untrimmed_mv_slice<k> |
| trim_step_k | 1.55e-3 | V a code | calibration bench, trim_step_mv_slice<k> |
| half_step_k | 0.5 | trim steps | calibration bench, half_step_in_steps_slice<k> |
| array_offset_low_k, array_offset_mid_k, array_offset_high_k | 0 | V | calibration bench, trimmed_low, trimmed_mid and trimmed_high less trimmed_h of slice k |
| noise | 0 | V rms | comparator noise bench, noise_mv (a .noise estimate) |
| seed | 1 | | noise seed |

The array points sit at INN = VCM - 15 units, VCM and VCM + 15 units, where the calibration bench measures them.

## Command runs

`model_run` takes three plusargs:

```
build/model/model_run +parameters=FILE +inputs=FILE +codes=FILE
vvp -n build/model/model_run.vvp +parameters=FILE +inputs=FILE +codes=FILE
```

The parameter file holds one `name value` line for every name above, and a run stops with a non-zero `$fatal` on an unknown, repeated, missing or garbled name. The input file holds one VIN value a line, one for each sampling instant in order. The code file receives one `channel code` line for each DVALID with READY high, and the run ends once every input has its code. Sample s is converted by channel s mod 3. A run pulses EN at time 0, so that its fall resets the logic from any start, and enables at 23.7 ns, while the clock is low.

To run many draws in one process, you give the draws' folder instead of the parameter and code files:

```
build/model/model_run +draws=N +first=F +folder=DIR +inputs=FILE
```

Draw i, from F to F + N - 1, reads `DIR/drawNNN/parameters.txt` and writes `DIR/drawNNN/codes.txt`, where NNN is i in three digits (F defaults to 0). Between draws the run holds EN low for 4 clocks, restarts every node, the comparators and the noise generators, and enables at the same clock phase as the first draw. A draw therefore gives exactly the codes of a single run with its parameter file.

In Python, `mocspan.model.run(parameters, inputs, folder)` writes the two files, runs the model and returns a list of (channel, code), raising `ModelError` on a failed run or a missing, short or garbled code file. `Parameters()` holds the ideal values above, and `Parameters.draw(seed)` returns one mismatch draw. `run_draws` writes one folder a draw and runs them all in one process, or shares them out among `workers` processes. Both run the Verilator binary (`mocspan.model.PROGRAM`) unless given another program, and raise `ModelError` when it has not been built. `sine_inputs` gives the -1 dBFS record, and `ramp_inputs` a ramp of 17 samples a code for DNL by code density.

## Mismatch draws

A draw moves every step by the sigma of its own unit count, independently on the up and down halves, and draws the untrimmed offsets and one residual offset a channel for the array phase.

| Field | Value | Meaning |
|---|---|---|
| unit_sigma | 0.003 | relative sigma of one 47.0 fF MIM unit, assumed because the PDK's models give MIM no local mismatch |
| offset_sigma | 6 mV | untrimmed comparator offset, the architecture's bound, which the search trims |
| residual_sigma_steps | 1 | offset left after the trim on the array phase, in trim steps |

## Limits

The model holds no settling, kT/C noise, reset-switch injection of H or the arrays, or step of the old node as its mux branch opens. The steps bench measures channel 0 and array U only, so the other channels and array D take the same values unless a draw moves them.
