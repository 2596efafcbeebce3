# ----------------------------------------------------------------------
#  cdac6.yaml         CACE datasheet of the 6-bit main CDAC
# ----------------------------------------------------------------------
# make datasheet writes the templates under build/cace/templates from
# benches/cdac6/tb_*.sch, runs CACE on this file and writes
# doc/cdac6_datasheet.rst. The limits are the specification's
# (signoff/cdac6.limits.toml), and tests/test_datasheet.py holds them equal.
name: cdac6
description: 6-bit unit-element main CDAC of a 14-bit capacitor-resistor SAR ADC, bottom-plate sampling
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: build/cace/templates
  scripts: cace
  netlist: build/cace/netlist
  runs: build/cace/runs

# ----------------------------------------------------------------------
#  Conditions
# ----------------------------------------------------------------------
default_conditions:
  corner:
    display: Corner
    enumerate: [tt, ss, ff]
  vdd:
    display: VDD
    description: supply, reference and twice the common-mode level
    unit: V
    minimum: 1.62
    typical: 1.8
    maximum: 1.98
  temperature:
    display: Temperature
    unit: °C
    minimum: -40
    typical: 27
    maximum: 125

# ----------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------
# Each figure is read from the lines 'name = value' that the testbench
# prints, by the hook postprocess in cace/datasheet.py. The data file of
# each point is left empty by the template.
parameters:
  range:
    display: Top-plate range
    description: >
      Two sampling events, input 0 to VDD and VDD to 0, with the published
      SAMPLE_TOP to SAMPLE delay, and the 32-down, 16-up conversion step at
      VIN = 0. top_excess_mv is the largest excursion of TOP below ground or
      above VDD over both events, up_excess_mv and down_excess_mv that of each
      event, and step_kick_mv the step of TOP at the conversion step.
    spec:
      top_excess_mv:
        display: TOP beyond the rails (mV)
        maximum:
          value: 100
    tool:
      ngspice:
        template: tb_range.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: datasheet.py
        script_variables: [top_excess_mv, up_excess_mv, down_excess_mv, step_kick_mv]

  # The two slower benches run at the ends of the supply and temperature
  # ranges only. CACE takes a condition given here in place of the
  # default one, not merged with it.
  settling:
    display: Settling and tracking
    description: >
      Mid-code and largest conversion steps with the SAR drive timing, and a
      full-scale input change during sampling in both directions. time_ns is
      the worst step until TOP stays within VDD/32768 of its final value,
      track_ns the worst input change until TOP and every bottom plate stay
      within VDD/32768, and tau_top_ns the time constant of TOP on a 10 mV
      input step.
    spec:
      time_ns:
        display: Settling time (ns)
        maximum:
          value: 100
      track_ns:
        display: Tracking time (ns)
        maximum:
          value: 100
    conditions:
      vdd:
        minimum: 1.62
        maximum: 1.98
      temperature:
        minimum: -40
        maximum: 125
    tool:
      ngspice:
        template: tb_settling.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: datasheet.py
        script_variables: [time_ns, track_ns, tau_top_ns]

  hold:
    display: Hold droop
    description: >
      TOP held for 1 µs after sampling at VIN = 0, mid-code and VDD, with
      every switch in its hold state. droop_uv is the largest drift of the
      three, and drift_vin0_uv, drift_mid_uv and drift_vdd_uv the drift of
      each.
    spec:
      droop_uv:
        display: Hold droop (uV)
        maximum:
          value: 49
    conditions:
      vdd:
        minimum: 1.62
        maximum: 1.98
      temperature:
        minimum: -40
        maximum: 125
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: datasheet.py
        script_variables: [droop_uv, drift_vin0_uv, drift_mid_uv, drift_vdd_uv]

  # The noise bench (benches/cdac6/tb_noise.sch, row ktc_noise) takes its
  # place here once it is in the tree, with its template added to
  # DATASHEET_BENCHES in the Makefile:
  #
  # noise:
  #   display: Sampled kT/C noise
  #   spec:
  #     sampled_uv:
  #       maximum:
  #         value: 50
  #   tool:
  #     ngspice:
  #       template: tb_noise.sch
  #       format: ascii
  #       suffix: .data
  #       variables: [null]
  #       script: datasheet.py
  #       script_variables: [sampled_uv]
