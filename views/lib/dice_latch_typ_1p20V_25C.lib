/*
 dice_latch, typ corner: mos_tt, 1.20 V, 25 C (eslice specification,
 section 9). Written by the eslice characterizer (char/eslice_char.py,
 ngspice in batch) from build/dice_latch/ext/dice_latch.spice (Magic
 extraction with parasitic capacitance, every MOS with pre_layout=0).
 docs/characterization.md defines every entry and how it is measured.

 Thresholds as the kit's: delay at 50 % of input and output, slew
 20 %-80 %, slew_derate_from_library 1.

 Axes, subsets of the kit's own indices holding the least and the greatest
 of each: input slews 0.0186, 0.3294, 1.263, 2.5074 ns (kit
 TIMING_DELAY_7x7ds1 positions 1, 4, 6, 7 of 7); loads 0.001, 0.039, 0.108,
 0.3 pF (positions 1, 3, 5, 7 of 7); setup, hold and min_pulse_width on the
 kit's CONSTRAINT_4x4 index 0.0186, 0.51636, 1.263, 2.5074 ns (index_1 the
 D slew, index_2 the E slew); 0.001 pF on every output for these, the pin
 capacitance and the input-pin power.

 Input edges: the output edge of an inverter (0.74/1.12 um, fast input,
 50 fF load), thinned to within 0.2 % of the swing (1 % in the tails) and
 scaled so that its 20 %-80 % time equals the index (char/edges.py); the
 edges of a min_pulse_width pulse are linear ramps (0 to 100 % in the slew
 / 0.6).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.  Every measured event starts, and every delay event ends, with each
 output within 0.1 % of VDD of its rail.

 Setup and hold (D's 50 % point against the falling E's) are judged on the
 state the cell settles in, 1 ns after E has fallen below 10 % and D has
 passed 90 % of its swing: every output within 10 % of a rail (else neither
 passes).  Setup: the earliest-closing E at which the cell settles in the
 new value.  Hold: the latest D edge after which the cell settles in the
 old value with Q never crossing 50 % toward the new one.  Each probe
 follows the same close and re-open of E.  min_pulse_width of E high (50 %
 to 50 %): the narrowest pulse of linear ramps that reaches full swing at
 the pin (the rising ramp at VDD when the falling one starts) and after
 which the cell settles in the new value, judged the same way, for both
 data values (the greater is written).

 Each is the end of a bisection bracket on its safe side: ends simulated
 first, then a fixed count of halvings until it is under 0.5 ps.  Largest
 time step: 20 ps in these searches, 20 ps in the delay and power runs (a
 tenth of the output's 20 %-80 % time near each output edge), 20 ps in the
 pin runs; the PWL vertices of each input edge are breakpoints; trapezoidal
 integration.  Every figure is proved finished: the probes just outside
 2 ps on each side give the outcomes of the search with the judging time
 doubled and with every largest step halved, simulated by a proving run
 (eslice::views) and kept in its proof record (views/proofs); a run that
 reads the record instead stops unless it holds exactly the probes of the
 figures that run found.

 Internal power (pJ per transition): the energy the supply delivers from
 the start of the input edge until the cell has settled, less what it
 delivers into the loads (C V^2 of an output that rises) and less the
 static power over that window; split equally among the outputs that
 switch.  Input pins: the same for edges that switch no output, per state
 (when).

 Pin capacitance: the charge the pin's source delivers from the start of
 its edge to its 50 % point, over half the swing, at every input slew and
 state; rise_capacitance the greatest of the rising edges, fall_capacitance
 the least of the falling edges, each range least to greatest, capacitance
 the mean of rise and fall.  Leakage per state: the DC power delivered by
 every source (the supply and each input at its level); cell_leakage_power
 the mean.  Not characterized: wire loads.
*/
library (dice_latch_typ_1p20V_25C) {
  comment : "eslice dice_latch, typ corner (eslice specification, section 9)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (dice_latch_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : dice_latch_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  lu_table_template (TIMING_DELAY_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_4x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
  }
  cell (dice_latch) {
    area : 73.1808;
    cell_leakage_power : 386.514;
    leakage_power () {
      value : 309.431;
      when : "!D&!E&!Q";
    }
    leakage_power () {
      value : 399.793;
      when : "!D&!E&Q";
    }
    leakage_power () {
      value : 471.992;
      when : "D&!E&!Q";
    }
    leakage_power () {
      value : 314.676;
      when : "D&!E&Q";
    }
    leakage_power () {
      value : 408.975;
      when : "!D&E&!Q";
    }
    leakage_power () {
      value : 414.22;
      when : "D&E&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.202567, 0.342535, 0.577024, 1.23147", \
            "0.364607, 0.504739, 0.739911, 1.39435", \
            "0.667508, 0.808532, 1.04405, 1.69904", \
            "0.972785, 1.11444, 1.35003, 2.00528" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0332607, 0.204626, 0.545324, 1.49474", \
            "0.0316113, 0.204715, 0.545391, 1.49479", \
            "0.0313227, 0.205089, 0.545499, 1.49497", \
            "0.0317624, 0.204985, 0.545575, 1.49501" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.235761, 0.390211, 0.645821, 1.35859", \
            "0.378149, 0.532922, 0.789157, 1.50188", \
            "0.617387, 0.774012, 1.03105, 1.74468", \
            "0.812148, 0.970175, 1.22727, 1.94141" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0325512, 0.211408, 0.559763, 1.53265", \
            "0.0316987, 0.211507, 0.559813, 1.53271", \
            "0.0321574, 0.212059, 0.560466, 1.53341", \
            "0.0333786, 0.212659, 0.560599, 1.53391" \
          );
        }
      }
      timing () {
        related_pin : "E";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.176505, 0.316786, 0.552283, 1.20732", \
            "0.332609, 0.473006, 0.708675, 1.36396", \
            "0.540789, 0.682623, 0.918508, 1.5744", \
            "0.696132, 0.839235, 1.07504, 1.7309" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0317433, 0.204685, 0.54532, 1.49474", \
            "0.0320331, 0.204984, 0.545297, 1.49479", \
            "0.0340283, 0.205152, 0.545969, 1.49541", \
            "0.0354594, 0.205588, 0.54593, 1.49573" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.187637, 0.342767, 0.59962, 1.31329", \
            "0.344508, 0.499773, 0.756472, 1.47012", \
            "0.555245, 0.713578, 0.969615, 1.68241", \
            "0.711713, 0.872418, 1.12858, 1.84127" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0318356, 0.21113, 0.559762, 1.53264", \
            "0.0338888, 0.211115, 0.55943, 1.53263", \
            "0.0397599, 0.211229, 0.558481, 1.53139", \
            "0.0430314, 0.211681, 0.558725, 1.53093" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0379636, 0.037452, 0.037361, 0.0373508", \
            "0.0486004, 0.0484882, 0.048392, 0.0482994", \
            "0.0800498, 0.0800202, 0.0799935, 0.0799048", \
            "0.119556, 0.119514, 0.119499, 0.119455" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0581546, 0.0577208, 0.0576356, 0.0575957", \
            "0.0652429, 0.0651421, 0.0650357, 0.0649405", \
            "0.0855221, 0.085501, 0.0854517, 0.0853875", \
            "0.107314, 0.107285, 0.107263, 0.107229" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0341529, 0.0340679, 0.0340587, 0.0340836", \
            "0.0471053, 0.0470362, 0.0470356, 0.0470772", \
            "0.0701493, 0.0700669, 0.0700645, 0.0700657", \
            "0.0928545, 0.0927701, 0.0927592, 0.092791" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0335521, 0.0335766, 0.0335845, 0.0335865", \
            "0.0475345, 0.0475061, 0.047509, 0.0475128", \
            "0.0712056, 0.0711227, 0.0711198, 0.0711217", \
            "0.09427, 0.0941709, 0.0941663, 0.0941684" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00958287;
      rise_capacitance : 0.0103049;
      rise_capacitance_range (0.00876364, 0.0103049);
      fall_capacitance : 0.0088608;
      fall_capacitance_range (0.0088608, 0.0104393);
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.139936, -0.259831, -0.342486, -0.451205", \
            "-0.363485, -0.459628, -0.527322, -0.622939", \
            "-0.581264, -0.680303, -0.771877, -0.874857", \
            "-0.877111, -0.985412, -1.16029, -1.29232" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.166774, -0.279916, -0.351239, -0.451412", \
            "-0.366656, -0.523772, -0.630043, -0.750836", \
            "-0.539105, -0.742844, -0.973525, -1.17013", \
            "-0.728763, -0.95344, -1.32591, -1.7473" \
          );
        }
      }
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.140429, 0.260128, 0.342765, 0.451702", \
            "0.363788, 0.460104, 0.527691, 0.623232", \
            "0.58155, 0.680676, 0.772129, 0.875217", \
            "0.877366, 0.985711, 1.16102, 1.29326" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.167266, 0.280213, 0.351518, 0.451909", \
            "0.366952, 0.524243, 0.630409, 0.751127", \
            "0.539384, 0.743576, 0.973773, 1.17048", \
            "0.729011, 0.953731, 1.32627, 1.74776" \
          );
        }
      }
      internal_power () {
        when : "!E&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00687296, 0.00681471, 0.0110883, 0.0178999");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0176532, 0.0177654, 0.022152, 0.0290545");
        }
      }
      internal_power () {
        when : "!E&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00182123, 0.00174316, 0.00600882, 0.0128192");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0227656, 0.0228543, 0.0272329, 0.0341344");
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0103185;
      rise_capacitance : 0.010836;
      rise_capacitance_range (0.00949711, 0.010836);
      fall_capacitance : 0.00980111;
      fall_capacitance_range (0.00980111, 0.0111363);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.11474, 0.8606, 2.105, 4.179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("-0.000214239, 0.000173639, 0.0045498, 0.0113364");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0137567, 0.0143152, 0.0187696, 0.025623");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.000718242, 0.00111137, 0.00548623, 0.0122728");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0128188, 0.0133719, 0.017827, 0.0246807");
        }
      }
    }
    latch ("IQ","IQN") {
      data_in : "D";
      enable : "E";
    }
  }
}
