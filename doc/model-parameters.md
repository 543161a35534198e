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

All figures are from the schematic, printed by the sndr bench in the clean-clone `.ci/run` of
commit 96856d7 on 2026-12-21.

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| beta1 | 1/s | 1.3588e6 | 1.1402e6 | 1.6486e6 |
| a11 | 1/s | -1312.7 | -1018.2 | -1802.6 |
| a12 | 1/s | -2797.6 | -2354.3 | -3387.8 |
| gamma1 | V/s | -5.4848e5 | -4.1371e5 | -7.3275e5 |
| beta2 | 1/s | 1.4412e6 | 1.2930e6 | 1.6351e6 |
| c3 | 1/V^2 | -0.086 | -0.114 | -0.079 |
| a22 | 1/s | -3100.8 | -2911.0 | -4682.9 |
| gamma2 | V/s | -5.9712e5 | -4.9700e5 | -7.0404e5 |
| comparator_delay_s | s | 5.857e-10 | 1.0027e-9 | 3.853e-10 |
| comparator_offset_v | V | 8.5e-6 | 8.5e-6 | -8.2e-6 |
| comparator_sigma_v | V | 8.42e-3 | 7.61e-3 | 7.76e-3 |
| noise_density | V/sqrt(Hz) | 1.167e-7 | 1.058e-7 | 1.227e-7 |

The sigma is from the 16 mismatch samples of the sndr bench and is only run there.

The Gm curve from the int1 drive and from ideal sources agree once the OTA's CMFB holds the x1
common mode and gmc keeps its headroom (fits over plus and minus 0.3 V of x1, same run):

| Figure | tt | slow | fast |
|---|---|---|---|
| g1, int1 drive | 6.143 uS | 6.051 uS | 6.291 uS |
| g1, ideal sources | 6.142 uS | 6.048 uS | 6.295 uS |
| c3, int1 drive | -0.086 | -0.114 | -0.079 |
| c3, ideal sources | -0.086 | -0.115 | -0.080 |

## Agreement with the fit

At tt the whole-loop AC fit of the same run reads beta1 T = 0.3397, beta2 T = 0.3601,
kappa1 = -0.4037 V, kappa2 = -0.4145 V and alpha = -2.059e-3 (T = 250 ns). The block figures
compare as follows.

| Figure | Blocks | Difference |
|---|---|---|
| beta1 T | 0.3397 | -0.01 % |
| beta2 T | 0.3603 | +0.05 % |
| gamma1/beta1 | -0.4037 V | 0.00 % |
| gamma2/beta2 | -0.4143 V | -0.05 % |
| a12/beta1 | -2.059e-3 | -0.02 % |

Every sign agrees. g1 is the linear term of a cubic over plus and minus 0.3 V of a curve that
stays within 4 % of its slope at zero (row gmc_gm_flat), so beta2 and kappa2 agree with the fit
to 0.05 %. The small-signal beta2 of the int2 AC run (`int2_beta2_ac`, 1.4401e6 1/s) is 0.08 %
below the block figure. The int1 DC gain from the trim sweep (1033) agrees with beta1/|a11|
(1035).

## CPU time

The block runs took about 126 s of wall time at tt in the CI run, with eight simulations
sharing the cores. The eight mismatch samples of the offset search take about 4.5 s each. The
sndr bench runs 16 samples, as many as the comparator offset row, and halfscale runs none,
because its model run is noiseless and takes the nominal offset.
