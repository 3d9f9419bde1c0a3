# Rectifier specification read by the sizing engine (breve-sizer size)
kit: sky130A

# The specification's targets. The engine refuses a target outside its accepted range before
# it reads any table. The ranges and their reasons:
#   vdd         1.8 V only. The tables stop at 1.8 V, and the input path's fixed voltages are
#               set for it.
#   peak_large  above peak_small and under VDD/2. Equation (2) holds only under VDT = VDD/2 - VT,
#               which the engine checks at every corner once the tables are read (287 mV at
#               ss -40 C for the default RA).
#   peak_small  above zero and under peak_large. Nothing in the engine limits it further.
#   load        up to 1 / (2 pi x 2 MHz x 1.5 x the largest level), so 2.65 pF with 20 kOhm. The
#               engine leaves out the pole of RB and the load, and at 2 MHz that pole moves each
#               half's peak in the 100 kHz trim sine by 0.13%. RB reaches about 1.35 times its
#               tt value at ss 125 C.
#   bandwidth   above 100 kHz and up to 50 MHz. The charge loss is measured against the mean at
#               the bench's 100 kHz, and the charge is integrated quasi-statically, which holds to
#               about a tenth of the transit frequency of the shortest core that the study draws
#               (590 MHz for L = 0.5 um at 0.5 uA/um and ss 125 C).
#   supply_max  any value above zero, because the study only compares its own sum with it. A
#               limit under the input pair's own current is refused once the tables are read.
targets:
  vdd: 1.8 V
  peak_large: 100 mV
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
# half the asymmetry row. The least room below the nominal code, counted as the share that
# the trim can take off a high gain, is held to window_room, under the 4.63% below which the
# widened M20 still fails the gain row.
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
  # besides the core, and the bias currents. ota_tail is also the conveyor's own tail.
  planning:
    feed_source: {model: pfet_01v8, w: 8 um, l: 4 um, nf: 2}
    feed_sink: {model: nfet_01v8, w: 8 um, l: 4 um, nf: 2}
    clip_copy: {model: nfet_01v8, w: 2 um, l: 2 um, nf: 1}
    catch: {model: nfet_01v8, w: 4 um, l: 0.5 um, nf: 1}
    ibias: 2 uA
    ota_tail: 8 uA
    catch_bias: 2 uA
    feed_quiescent: 0.5 uA

# The input path, a class-AB current conveyor (the one feed that the templates draw). Its feeds'
# DC error at VREF +/- peak_small is printed against feed_error and its loop is compensated for
# phase_margin degrees at every corner. ota_offset and range_below are the limits that the class-AB
# path was sized to and are kept in the file's format. The catch level moves at most catch_move up
# to clip_overdrive times the full-clip current at ff 125 C. mean_error is the small-input row,
# against which the 10 mV budget is printed.
input:
  feeds: [conveyor]
  feed_error: 25 nA
  ota_offset: 0.5 mV
  catch_move: 30 mV
  range_below: 150 mV
  mean_error: 0.10
  clip_overdrive: 1.5
  phase_margin: 60
