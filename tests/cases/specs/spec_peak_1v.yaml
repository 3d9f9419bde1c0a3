# Specification with a 1 V peak, past equation (2) at every corner
kit: sky130A

# The specification's targets
targets:
  vdd: 1.8 V
  peak_large: 1 V
  peak_small: 10 mV
  load: 0.5 pF
  bandwidth: 10 MHz
  supply_max: 200 uA
trim_bits: 5

# Budgets of the current-level study. The charge loss is the share of a half's mean lost at
# BP and BN at the bandwidth target, which leaves the rest for the follower. The catch holds
# the off core catch_below under the diode's gate voltage at turn_on. The mis-sized mirror
# fault widens M20 by mirror_fault and must then fail the gain row, which allows gain_error.
# A trimmed half lands within one step of its target, so the trim's largest step is held to
# half the asymmetry row.
budgets:
  charge_loss: 0.15
  turn_on: 50 nA
  catch_below: 125 mV
  mirror_fault: 0.08
  gain_error: 0.03
  largest_step: 0.0075
  window_room: 0.04

# Design choices. Each level is a signal current level, given as RA at tt 27 C; the study
# sizes the resistors, cores, output mirror and trim at each and picks one.
design:
  levels: [5 kOhm, 7.5 kOhm, 10 kOhm, 14 kOhm, 20 kOhm]
  resistor:
    model: nfet_01v8
    l: 8 um
    nf: 1
  core:
    model: nfet_01v8
  output:
    model: pfet_01v8

  # Planning values for the parts that the input path sizes later: the devices on BP and BN
  # besides the core, and the bias currents. The feeds are planned as the class-AB split.
  planning:
    feed_source: {model: pfet_01v8, w: 8 um, l: 4 um, nf: 2}
    feed_sink: {model: nfet_01v8, w: 8 um, l: 4 um, nf: 2}
    clip_copy: {model: nfet_01v8, w: 2 um, l: 2 um, nf: 1}
    catch: {model: nfet_01v8, w: 4 um, l: 0.5 um, nf: 1}
    ibias: 2 uA
    ota_tail: 8 uA
    catch_bias: 2 uA
    feed_quiescent: 0.5 uA

input:
  feeds: [conveyor]
  feed_error: 25 nA
  ota_offset: 0.5 mV
  catch_move: 30 mV
  range_below: 150 mV
  mean_error: 0.10
  clip_overdrive: 1.5
  phase_margin: 60
