# Blocks

| Block | File | Function |
|---|---|---|
| pll_bias | spice/pll_bias.sp | iref into a long diode, mirrored at long length into pbias and then nbias, and vmid from two resistors onto a diode, so it falls with temperature and follows part of vdd |
| pll_pfd | spice/pll_pfd.sp | two precharged flip-flops with a delayed NAND reset, masked outputs, and the phase_bad bit from a gate-chain window, sampled by a static master-slave flop |
| pll_cp | spice/pll_cp.sp | current steering into vctrl, dump node held at vctrl, long mirrored up and dn sources (26 µA at code 1 at tt), 2-bit current code, three quarters of its reference from iptat |
| pll_filter | spice/pll_filter.sp | R 3.3 kΩ, C1 26 pF, C2 0.54 pF, and the preset buffer on vmid through a transmission gate |
| pll_ldo | spice/pll_ldo.sp | PMOS pass device with a single-stage error amplifier, unity gain from vctrl to vring |
| pll_ring | spice/pll_ring.sp | three inverters on vring with series resistors, 4-bit binary capacitor bands |
| pll_splitter | spice/pll_splitter.sp | AC-coupled self-biased first stage on vdd, matched pass-gate and inverter paths to clk and clkb |
| cml_latch | spice/cml_latch.sp | dynamic CML latch, clocked tail, PMOS load whose gate carries the clock |
| div_bias | spice/div_bias.sp | two 4-bit current DACs for vb_n and vb_p |
| cml_div4 | spice/cml_div4.sp | four latches in one cross-connected loop, clocks coupled onto the bias nets |
| cml2cmos | spice/cml2cmos.sp | differential amplifier and inverters from the I outputs, matched dummy on Q |
| tspc_div2, tspc_div4 | spice/tspc_div2.sp, spice/tspc_div4.sp | TSPC divide-by-2, two in cascade |
| pll_decap | spice/pll_decap.sp | 250 pF from vdd to vss with 0.6 Ω in series, the core's supply decoupling |
| pll_core | spice/pll_core.sp | the whole analog core, with a kit buffer on ref_in |

Leaf blocks are the sign-off cells. The parents (cml_div4, tspc_div4, pll_core) are included by the
benches. `spice/behavioural/pll_oscdiv.sp` stands in for the ring, splitter and dividers of one band in the
coremc bench's spur runs, and the other files there are the behavioural stand-ins with the ports of the blocks
that the first loop was closed with. No device carries junction areas: with this kit's model cards the
areas (adeo, aseo, pdeo, pseo) move a 10-fin drain only from 0.113 to 0.115 fF, and in one div bench run
at tt they moved neither edge of the divider by 1%.

| pll_core port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V ± 5% |
| iref | in | 10 µA/rscale into the pin |
| iptat | in | 10 µA·T/298.15 K over rscale into the pin, the pump's reference diode |
| ref_in | in | 400 MHz CMOS reference |
| clk_out, clkb_out | out | 6.4 GHz complementary clocks |
| div_clk, phase_bad | out | feedback clock, and the PFD's phase window bit |
| band[3:0], trim_n[3:0], trim_p[3:0], icp[1:0] | in | codes from the logic (a higher band code runs faster) |
| en_bias, en_ldo, en_cp, preset | in | enables from the logic |
| vctrl | out | control voltage, for observation |

## Matching of the bias and the pump

The specification's mismatch is a threshold offset of 12 mV σ for one fin, scaled by one over the square
root of the fin count, and it does not fall with channel length. A mirror's current error is then
(gm/Id)·12 mV/√nfin, so the devices that set the pump current run in strong or moderate inversion at long
length rather than in weak inversion at 20 nm.

| Device | Size | gm/Id at tt | Carries |
|---|---|---|---|
| pll_bias Nref (diode on iref) | 40 fins, 4 µm | about 7 | 10 µA |
| pll_bias Ncopy, Npdiode (pbias) | 80 fins, 4 µm; 200 fins, 1 µm | about 7; about 14 | 20 µA |
| pll_bias Nnfeed into the nbias unit | 100 fins, 1 µm | about 14 | 10 µA |
| pll_cp Nfeed, Nref (diode, also the iptat pin) | 33 fins, 1 µm; 53 fins, 4 µm | about 14; about 7 | 3.3 µA; 13.3 µA with iptat's 10 µA at 25 °C |
| pll_cp dn units Ndn0, Ndn1 (Ndn2 two units) | 54 fins, 4 µm | about 7 | 13.2 µA each |
| pll_cp up mirror Nmir, Nupdiode | 108 fins, 4 µm; 480 fins, 1 µm | about 7; about 14 | 26 µA |
| pll_cp up units Nup0, Nup1 (Nup2 two units) | 240 fins, 1 µm | about 14 | 13 µA each |

The long devices' internal nodes start at 0 V in a run that starts with uic from stored voltages, so
those runs give the pump's mirrors time to return before the pump acts (the design failures, "Long
devices moved by a start from stored voltages"). vmid moves with vdd (0.408, 0.430 and 0.451 V at ss, tt
and ff in the startup bench), and the band search and the drift benches are run at those values.

## Supply decoupling

pll_core carries its own decoupling bank on vdd (pll_decap), a 250 pF capacitor with 0.6 Ω in series.
Without it the core's devices give vdd only about 0.13 pF, and behind the package's 0.1 Ω and 100 pH in
the ripple bench the core's own switching moved the pin by 51 to 133 mVpp, mostly at 12.8 GHz and its
harmonics.

The bank is sized from the charge that the core draws. From an ideal supply at tt the core draws 2.41 mA
on average and 0.67 pC above that mean in each reference cycle, which moves 250 pF by 2.7 mV. With the
package's 100 pH the bank resonates at 1.0 GHz (0.92 to 1.13 GHz over the passive spread), between the
second and third harmonics of the reference. The series resistance lies near sqrt(L/C) = 0.63 Ω, so the
resonance is damped. It stands for the channel and strap resistance of the bank, and layout must keep it
near that value, because a bank of short-channel cells alone has far less. Above the resonance the die
sees this resistance, and what is left of the bounce is mostly the core's current peaks across it. A
linear estimate, the core's current from an ideal supply at tt through this network, gave 1.96 mVpp.

| Item | Value |
|---|---|
| capacitance, series resistance | 250 pF and 0.6 Ω, times cscale and rscale |
| area as MOS decap | about 0.015 mm² at 16.7 fF/µm² |
| gate leakage as MOS decap | about 1.2 µA at tt |

The density and leakage are those of the kit's DECAPx10 cell at tt (5.36 fF in 1.188 × 0.27 µm, and 25 pA
at 0.7 V), from one AC run and one operating point of the cell's netlist. The capacitor is ideal in every
bench, so the power row carries no leakage of the bank.

| Ripple bench | tt, no bank | tt | ss | ff |
|---|---|---|---|---|
| vdd_bounce_mvpp (row vdd_bounce) | 90.6 | 1.97 | 1.54 | 2.30 |
| jitter_pp_ps (row ripple_jitter) | 0.73 | 0.66 | 0.81 | 0.46 |
| jitter_tone_pp_ps | 0.60 | 0.63 | 0.75 | 0.41 |
| vdd_ripple_mvpp | 5.00 | 5.04 | 5.04 | 5.03 |
| vring_ripple_mvpp | 0.032 | 0.039 | 0.042 | 0.021 |
| bench_cpu_s | 695 | 772 | 756 | 900 |

The column without the bank is one `signoff sim` of the ripple bench at commit 64e7a4f, and the others are
`signoff sim` runs at commit 7d18a9a (tt and ss side by side, ff beside the loop bench). The bounce without
the bank at ss and ff (51 and 133 mVpp) is from the earlier runs in doc/benches.md.

The loop bench feeds the core from an ideal source, where the bank carries no current. One
`signoff sim` of the loop bench at tt at commit 7d18a9a gave the CI run's figures of every row to the
digits shown in the results table of the [README](../README.md): spur −52.3 dBc, power 1.68 mW, ten_count 10, correction 113.7%, model
agreement 9.3%, start error 7.57 MHz and the mismatch spur −55.9 dBc. It took 1576 CPU-seconds, of which the
whole-core run took 331 and the behavioural settling run that the bench then held, with no bank, 458 against
266 to 530 in earlier runs of the same deck, so the machine was loaded. The bank adds no Newton iterations. In 15 ns of the
ripple bench's quiet deck at tt on an ideal supply, ngspice took 25161 iterations over 7581 time points
with and without it. Behind the package it cut the iterations from 25789 to 25165 at tt and from 27215 to
26943 at ff, and the ff pair run once more in the other order took 103.8 CPU-seconds with the bank and
102.9 without. Equal decks moved by up to 15% in CPU time with the load of the machine, so the bench times
above do not compare the bank.
