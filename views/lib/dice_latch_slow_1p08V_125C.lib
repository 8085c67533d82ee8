/*
 dice_latch, slow corner: mos_ss, 1.08 V, 125 C (eslice specification,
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
 state the cell settles in, 2 ns after E has fallen below 10 % and D has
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
library (dice_latch_slow_1p08V_125C) {
  comment : "eslice dice_latch, slow corner (eslice specification, section 9)";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (dice_latch_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : dice_latch_slow_1p08V_125C;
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
    cell_leakage_power : 2091.87;
    leakage_power () {
      value : 1686.83;
      when : "!D&!E&!Q";
    }
    leakage_power () {
      value : 2055.46;
      when : "!D&!E&Q";
    }
    leakage_power () {
      value : 2653.88;
      when : "D&!E&!Q";
    }
    leakage_power () {
      value : 1658.91;
      when : "D&!E&Q";
    }
    leakage_power () {
      value : 2262.03;
      when : "!D&E&!Q";
    }
    leakage_power () {
      value : 2234.11;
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
            "0.335469, 0.554926, 0.92194, 1.94581", \
            "0.522306, 0.741646, 1.10926, 2.13296", \
            "0.905067, 1.12495, 1.49345, 2.51787", \
            "1.27694, 1.49804, 1.86675, 2.89174" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0529248, 0.316481, 0.842755, 2.30933", \
            "0.0510517, 0.316466, 0.842785, 2.30932", \
            "0.0495438, 0.316847, 0.843146, 2.30961", \
            "0.0499841, 0.317228, 0.843312, 2.30992" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.381852, 0.639117, 1.07109, 2.27562", \
            "0.547618, 0.805128, 1.23765, 2.44201", \
            "0.877631, 1.1366, 1.57049, 2.77573", \
            "1.16566, 1.42636, 1.86078, 3.06703" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0538786, 0.353655, 0.938891, 2.57105", \
            "0.0528979, 0.353732, 0.938892, 2.57101", \
            "0.0520407, 0.354497, 0.939651, 2.57142", \
            "0.0530561, 0.355051, 0.940221, 2.57227" \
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
            "0.289391, 0.508906, 0.877309, 1.90213", \
            "0.473436, 0.693306, 1.06189, 2.08679", \
            "0.76911, 0.990174, 1.35945, 2.3851", \
            "0.990835, 1.21401, 1.58325, 2.60949" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0504792, 0.316433, 0.842712, 2.30932", \
            "0.0506431, 0.316842, 0.842762, 2.30935", \
            "0.0525059, 0.317326, 0.84353, 2.31003", \
            "0.0549879, 0.317653, 0.84391, 2.31088" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.305994, 0.564312, 0.998401, 2.20446", \
            "0.492353, 0.75073, 1.18472, 2.39088", \
            "0.789309, 1.05095, 1.48382, 2.6892", \
            "1.0111, 1.27763, 1.71039, 2.9148" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0524661, 0.353604, 0.938861, 2.57104", \
            "0.0544538, 0.353216, 0.938805, 2.57104", \
            "0.0634819, 0.352724, 0.93733, 2.57016", \
            "0.0707383, 0.353424, 0.936936, 2.56875" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.030409, 0.0300105, 0.0299497, 0.0299127", \
            "0.0346456, 0.0345323, 0.0344461, 0.0343692", \
            "0.0496222, 0.0495835, 0.0495448, 0.049475", \
            "0.067519, 0.0674951, 0.067471, 0.0674383" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0461215, 0.0456939, 0.0456298, 0.0456117", \
            "0.0490741, 0.0489553, 0.0488612, 0.0487696", \
            "0.0600149, 0.0599685, 0.0599156, 0.0598501", \
            "0.0725911, 0.0725652, 0.0725375, 0.0724949" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0269485, 0.0268563, 0.0268514, 0.026861", \
            "0.0329888, 0.0329584, 0.0329566, 0.0329974", \
            "0.0450352, 0.045009, 0.0450085, 0.0450264", \
            "0.0556626, 0.0556251, 0.0556297, 0.0556478" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0265332, 0.0265072, 0.026517, 0.0265271", \
            "0.0334135, 0.0333835, 0.0333843, 0.0334036", \
            "0.0457748, 0.0457337, 0.0457447, 0.0457491", \
            "0.0566336, 0.0565766, 0.056576, 0.0566027" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00925161;
      rise_capacitance : 0.00995583;
      rise_capacitance_range (0.008496, 0.00995583);
      fall_capacitance : 0.0085474;
      fall_capacitance_range (0.0085474, 0.0101016);
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.224612, -0.348995, -0.436698, -0.541877", \
            "-0.491827, -0.585561, -0.648934, -0.738955", \
            "-0.767437, -0.830186, -0.901375, -0.985988", \
            "-1.12286, -1.16552, -1.29762, -1.40333" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.263602, -0.379522, -0.445018, -0.534631", \
            "-0.505139, -0.647687, -0.735767, -0.825055", \
            "-0.748078, -0.920962, -1.1119, -1.25306", \
            "-1.02913, -1.22155, -1.55086, -1.86792" \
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
            "0.22498, 0.349351, 0.437006, 0.542139", \
            "0.492189, 0.585829, 0.649331, 0.739261", \
            "0.767752, 0.830587, 0.901906, 0.986361", \
            "1.12313, 1.16583, 1.29799, 1.4043" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.263969, 0.379879, 0.445326, 0.534893", \
            "0.505496, 0.647952, 0.736161, 0.82536", \
            "0.748385, 0.92175, 1.11217, 1.25343", \
            "1.0294, 1.22247, 1.5516, 1.86839" \
          );
        }
      }
      internal_power () {
        when : "!E&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00585658, 0.0052756, 0.00656988, 0.00890678");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0143743, 0.0138699, 0.0151399, 0.017435");
        }
      }
      internal_power () {
        when : "!E&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00175967, 0.00117142, 0.00245801, 0.00479457");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0185134, 0.0179948, 0.0192554, 0.0215473");
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00995318;
      rise_capacitance : 0.0104797;
      rise_capacitance_range (0.00920065, 0.0104797);
      fall_capacitance : 0.00942661;
      fall_capacitance_range (0.00942661, 0.0107808);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.183051, 0.8606, 2.105, 4.179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("5.59117e-05, -0.000161108, 0.00124275, 0.00360354");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0111768, 0.0110306, 0.012392, 0.0147013");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.000808483, 0.00059894, 0.00200112, 0.00436179");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0104205, 0.0102742, 0.0116336, 0.0139427");
        }
      }
    }
    latch ("IQ","IQN") {
      data_in : "D";
      enable : "E";
    }
  }
}
