# Model parameters from block runs

The real-number model of the chain takes its parameters from block runs at the corner it
models. benches/blocks.tcl runs them inside the sndr and halfscale benches, which print each
parameter as `model_NAME`. The model's
states are differential volts, and the equations are

    dx1/dt = a11 x1 + a12 x2 + beta1 (u + n) + gamma1 s1
    dx2/dt = beta2 (x1 + c3 x1^3) + a22 x2 + gamma2 s2

with s = +1 when the comparator's q is high.

## Runs

- int1 is run with its next stages (gmc input, comparator 1, the parked dacr and the wire loads)
  and x2 held at vcm1 by sources that also drive the followers. The input is trimmed until x1
  sits near zero. Three AC runs from 500 Hz to 50 kHz (input, Rdac ends, x2) are fitted to
  b/(jw - a) with one shared pole, which gives beta1, a11 and a12. The dac1 response is referred
  to the drive left at the Rdac ends.
- The same operating point gives the input noise from .noise over 20 Hz to 20 kHz at the
  corner's temperature, averaged as a power. The monitor's 2 kOhm resistors are noiseless
  there. ngspice has no periodic noise, so this is an estimate.
- The Gm curve of gmc is read in the int1 fixture with x2 shorted across by a source that
  reads the output current, its common mode left to the gmc CMFB. The input trim is swept so
  that int1 itself makes x1 over about plus and minus 0.45 V, and the output current over x1
  from -0.3 V to +0.3 V is fitted to g1 x1 (1 + c3 x1^2) plus an offset. gmc then sees the
  common mode that the OTA gives with the swing, as in the loop. The same curve from ideal sources at vcm1 plus and minus half of x1 is printed beside it
  (`int2_gm_ideal_g1_s`, `int2_gm_ideal_c3`).
- For C2 and a22, gmc is driven from sources at vcm1 plus and minus half of x1, into x2 with
  daci, comparator 2 and the followers, which feed an int1_rc whose virtual grounds are held at
  the common mode of the int1 run. With x2 free and x1 trimmed until x2 sits near zero, an AC
  run with a current across x2 gives C2 and a22. beta2 is g1/C2.
- The DAC levels are the fit's, from the dacr drivers into their Rdac loads and from the daci sink fed
  by the bias block, as in the fit. gamma1 is the dac1 gain times half the differential swing,
  and gamma2 is minus half the steered current over C2.
- The comparator delay runs from the clock's 50 % point to q at vdd/2 with 10 mV of input,
  comparator 1 driving a converting dacr. The model takes the mean of the rising and falling
  delays of comparator 1. The model integrates each period in 64 Heun steps (3.9 ns), and
  the step that holds the end of the delay is split there, so the DACs switch at the measured
  delay and not at the next step boundary.
- The offset is found by a halving search of the input (down after a high decision, up after a
  low one) that ends in a 20 uV dither. It is run without mismatch and for seeds 1 to 8 with the
  kit's mismatch libraries, and the sigma is the sample standard deviation of the eight. For
  seed 1 at tt the search reads 4.983 mV and a ramp of 0.2 mV per period reads 5.100 mV.

## Results

All figures are from the schematic. The tt column is from `signoff sim signoff/tekra.toml sndr
--corner tt --samples 0`. The slow and fast columns are from benches/blocks.tcl run alone at
each corner with the sign-off header, without the fit's DAC level run, so gamma1 and gamma2
there are from the earlier block runs (the int1, dacr and daci circuits did not change) and
gamma2 does not yet follow the new C2.

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| beta1 | 1/s | 1.3592e6 | 1.1405e6 | 1.6494e6 |
| a11 | 1/s | -1130.1 | -905.6 | -1495.5 |
| a12 | 1/s | -2798.7 | -2355.0 | -3389.6 |
| gamma1 | V/s | -5.4866e5 | -4.1382e5 | -7.3311e5 |
| beta2 | 1/s | 1.4435e6 | 1.2969e6 | 1.6375e6 |
| c3 | 1/V^2 | 0.041 | -0.023 | 0.010 |
| a22 | 1/s | -3100.9 | -2911.2 | -4682.7 |
| gamma2 | V/s | -5.9715e5 | -4.9383e5 | -6.9780e5 |
| comparator_delay_s | s | 5.857e-10 | 1.0027e-9 | 3.853e-10 |
| comparator_offset_v | V | 8.5e-6 | 8.5e-6 | -8.2e-6 |
| comparator_sigma_v | V | 8.42e-3 | | |
| noise_density | V/sqrt(Hz) | 1.167e-7 | 1.058e-7 | 1.227e-7 |

The sigma is from the 16 mismatch samples of the sndr bench and is only run there.

The Gm curve from the int1 drive and from ideal sources agree once gmc keeps its headroom
(fits over plus and minus 0.3 V of x1):

| Figure | tt | slow | fast |
|---|---|---|---|
| g1, int1 drive | 6.153 uS | 6.069 uS | 6.301 uS |
| g1, ideal sources | 6.142 uS | 6.048 uS | 6.295 uS |
| c3, int1 drive | 0.041 | -0.023 | 0.010 |
| c3, ideal sources | -0.086 | -0.115 | -0.080 |

At 0.3 V the two c3 make the curves differ by 1.1 % at tt, 0.8 % at slow and 0.8 % at fast.

## Agreement with the fit

At tt the whole-loop AC fit reads beta1 T = 0.340, beta2 T = 0.361, kappa1 = -0.4037 V,
kappa2 = -0.4136 V and alpha = -2.06e-3 (T = 250 ns). The block figures compare as follows.

| Figure | Blocks | Difference |
|---|---|---|
| beta1 T | 0.3398 | 0.00 % |
| beta2 T | 0.3609 | -0.02 % |
| gamma1/beta1 | -0.4037 V | 0.00 % |
| gamma2/beta2 | -0.4137 V | +0.02 % |
| a12/beta1 | -2.059e-3 | 0.00 % |

Every sign agrees. g1 is now the linear term of a cubic over plus and minus 0.3 V of a curve
that stays within 3 % of its slope at zero, so beta2 and kappa2 agree with the fit to 0.02 %.
The small-signal beta2 of the int2 AC run (`int2_beta2_ac`, 1.4402e6 1/s) is 0.2 % below the
fit. The int1 DC gain from the trim sweep (1201) agrees with beta1/|a11| (1203).

## CPU time

The block runs took 74 to 75 CPU-s (76 to 77 s wall) at each corner, with two corners
running at a time. The eight mismatch samples of the offset search take about 4.5 s each.
The sndr bench now runs 16 samples, as many as the comparator offset row, and halfscale runs
none, because its model run is noiseless and takes the nominal offset.
