Loop study
==========

The loop study runs the second-order, 1-bit loop of the thesis chapter "Switched Current Micropower 2nd Order
Sigma-Delta A/D Converter" (section 9.1) in numpy. It gives the sizing tool the largest state that INT1 must
hold, shows the stable input range, and later turns the noise bench's figure into the noise sources of the
ngspice loop.

The loops
---------

Both integrators delay by one sample and the quantizer takes the sign of INT2. States and inputs are in
units of full scale, which is the DAC level (the unit current I of 5 uA in the circuit).

.. list-table::
   :header-rows: 1

   * - Loop
     - INT1
     - INT2
   * - basic (Fig. 9.1)
     - u1[n+1] = u1[n] + x[n] - y[n]
     - u2[n+1] = u2[n] + u1[n] - 2 y[n]
   * - scaled (Fig. 9.3)
     - u1[n+1] = u1[n] + x[n] - y[n]
     - u2[n+1] = u2[n] + 0.5 u1[n] - y[n]

The scaled loop halves every input branch of INT2. Because the quantizer sees only the sign of INT2, the bit
stream is the same as that of the basic loop and INT2 holds half the state. A unit test runs both loops on
the same input and checks exactly this.

Measuring the SNR
-----------------

The input is a coherently sampled sine with a prime number of cycles in a power-of-two record, by default
127 cycles in 65,536 samples, the prime nearest to the chapter's normalised frequency of 1/512. The SNR is
the power of the sine's bin against the sum of the other bins from bin 1 to the band edge fs/(2R), with a
rectangular window and the DC bin left out. A record that is not a power of two, a number of cycles that is
not prime or lies outside the band, or a band of fewer than 8 bins is refused with an error.

With white noise at the input the bit stream is no longer periodic in the record, and the rectangular
window then leaks the shaped noise above the band into it. At 0.5 with -80 dBFS of noise this read 1 to
7 dB low, depending on the noise draw. Runs with noise are therefore measured with a Hann window, in which the
sine falls into three bins. A unit test holds both windows to the closed-form SNR of a sine in white noise
within 0.1 dB.

State distributions at 0.85
---------------------------

The figures repeat the chapter's Figs. 9.2 and 9.4 with a sine of 0.85. In the basic loop INT2 swings about
twice as far as INT1. In the scaled loop the two integrators hold about the same state.

.. figure:: figures/swing-basic.svg

   State distribution of the basic loop (``python3 -m bigcopier loop-figures``)

.. figure:: figures/swing-scaled.svg

   State distribution of the scaled loop (``python3 -m bigcopier loop-figures``)

The largest INT1 state is 3.20 full scale, inside the chapter's internal dynamic range of N = 4. This is the
figure that the sizing tool reads in place of its default of 3.2 I.

SNR against amplitude
---------------------

The sweep has 20 amplitudes spaced in dB from -90 to -10 dBFS and 10 more from 0.4 to 1.05 full scale. At
R = 128 the loop gives 85.8 dB at 0.85, where the chapter's Fig. 9.5 shows 85 dB.

.. figure:: figures/snr-amplitude.svg

   SNR against input amplitude of the scaled loop at R = 128 and R = 64 (``python3 -m bigcopier loop-figures``)

An amplitude is unstable when a state exceeds 10 full scale. Such a point is printed as ``unstable`` and
never as a figure, and it is left out of the curve. The largest stable input is the largest amplitude, on a
grid from 0.5 to 1.2 in steps of 0.01, below the first one that is unstable or whose SNR falls more than 6 dB
below the best SNR at smaller amplitudes. At R = 128 it is 0.93, and the SNR falls from 85 dB at 0.9 to 78 dB
at 0.95, which matches the chapter's remark that the SNR drops suddenly above 0.85. At R = 64 the SNR already
falls gradually above its optimum, so the 6 dB rule stops the range at 0.82 while the states stay bounded.

The table below was written by ``python3 -m bigcopier loop-figures``. The right-hand column is the
second-order column of Table 1 of "Design of High-Order Single-Bit Sigma-Delta Modulators" (section 3),
printed for comparison only. That loop has its own pole placement and a Hann-windowed 32,768-point FFT, and
its input is in units of the quantizer's Vref. The dynamic range is taken as that paper defines it, from the
input of the best SNR down to the input at which the SNR would reach 0 dB, extrapolated at 1 dB per dB from
the inputs between -60 and -20 dBFS.

.. include:: loop_study.inc

Thermal noise
-------------

Thermal noise enters as white noise at the input. ``--noise-db X`` sets its power in the band to X dBFS,
where 0 dBFS is the power of a full-scale sine. The command then prints the SNR with noise beside the
quantisation-only SNR. At 0.85 with -80 dBFS, ``python3 -m bigcopier loop --noise-db -80`` printed
``snr_db = 77.88`` and ``snr_quantization_db = 85.81``, against 77.8 dB from adding the two noise powers.
The power will come from ``bigcopier size --check`` and later from the noise bench.

Commands
--------

.. code-block:: sh

   PYTHONPATH=src python3 -m bigcopier loop [--osr R] [--amplitude A | --sweep] [--noise-db X] [--paper]
   PYTHONPATH=src python3 -m bigcopier loop --out build/loop
   PYTHONPATH=src python3 -m bigcopier loop-figures

``loop`` prints ``snr_db``, ``int1_peak``, ``int1_p999``, ``int2_peak``, ``int2_p999``,
``int1_step_into_peak``, ``largest_state``, ``max_stable`` and ``max_within_n`` for a sine of 0.85 at R = 128
unless told otherwise. ``int1_step_into_peak`` is the largest one-period change of INT1 that ends at a state
of 3 full scale or more (1.85 at 0.85), which the sizing tool checks against the conveyor's bias.
``max_within_n`` is the largest stable input of the stability grid whose INT1 state stays within the chapter's
N = 4, 0.95 at R = 128, so INT1's range does not limit the stable range. ``--sweep`` adds a line per amplitude of
the Fig. 9.5 sweep, and ``--paper`` prints the paper's row beside the same figures of the scaled loop at
OSR 64. ``make loop`` runs ``loop --out build/loop``, which writes ``build/loop/loop_study.toml`` for the
sizing tool.

Run time
--------

The loop is sequential in time, so every amplitude of a sweep runs in the same pass over the samples. A
sweep of 30 amplitudes of 65,536 samples at R = 128 took 0.85 s on one core of this project's machine
(``taskset -c 0``, ``loop.run(loop.SWEEP)``). The target is at most 5 s.
