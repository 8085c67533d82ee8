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
 50 fF load), scaled so that its 20 %-80 % time equals the index
 (char/edges.py).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.

 Setup and hold (D's 50 % point against the falling E's) are judged on the
 state the cell settles in, 2 ns after E has fallen below 10 % and D has
 passed 90 % of its swing: every output within 10 % of a rail (else neither
 passes).  Setup: the earliest-closing E at which the cell settles in the
 new value.  Hold: the latest D edge after which the cell settles in the
 old value with Q never crossing 50 % toward the new one.  min_pulse_width
 of E high (50 % to 50 %): the narrowest pulse that reaches full swing at
 the pin and after which the cell settles in the new value, judged the same
 way, for both data values (the greater is written).

 Each is the end of a bisection bracket on its safe side: ends simulated
 first, then a fixed count of halvings until it is under 0.5 ps.  Largest
 time step: 20 ps in these searches, 20 ps in the delay and power runs (a
 tenth of the output's 20 %-80 % time near each output edge), 20 ps in the
 pin runs; the PWL vertices of each input edge are breakpoints.

 Internal power (pJ per transition): the energy the supply delivers from
 the start of the input edge until the cell has settled, less what it
 delivers into the loads (C V^2 of an output that rises) and less the
 static power over that window; split equally among the outputs that
 switch.  Input pins: the same for edges that switch no output, per state
 (when).

 Pin capacitance: the charge the pin's source delivers from the start of
 its edge to its 50 % point, over half the swing, at every input slew and
 state; rise and fall capacitance the greatest, the range least to
 greatest, capacitance the mean of rise and fall.  Leakage per state: the
 DC power delivered by every source (the supply and each input at its
 level); cell_leakage_power the mean.  Not characterized: wire loads.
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
            "0.336171, 0.555622, 0.922649, 1.94651", \
            "0.522306, 0.741646, 1.10926, 2.13296", \
            "0.905067, 1.12495, 1.49345, 2.51787", \
            "1.27694, 1.49804, 1.86675, 2.89174" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.052971, 0.316429, 0.842751, 2.30933", \
            "0.0510517, 0.316466, 0.842785, 2.30932", \
            "0.0495438, 0.316847, 0.843146, 2.30961", \
            "0.0499841, 0.317228, 0.843312, 2.30992" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.381775, 0.639022, 1.06949, 2.26069", \
            "0.547618, 0.805128, 1.23756, 2.43686", \
            "0.87763, 1.1366, 1.57049, 2.77551", \
            "1.16566, 1.42636, 1.86078, 3.06703" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0538799, 0.353681, 0.93889, 2.57103", \
            "0.0528979, 0.353732, 0.938892, 2.57103", \
            "0.0520477, 0.354497, 0.939651, 2.57142", \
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
            "0.289989, 0.50951, 0.876925, 1.8951", \
            "0.473436, 0.693304, 1.02234, 2.08343", \
            "0.76911, 0.990174, 1.35944, 2.38453", \
            "0.990835, 1.21401, 1.58324, 2.60936" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0504586, 0.316475, 0.842689, 2.3093", \
            "0.0506431, 0.316842, 0.842766, 2.30936", \
            "0.0525059, 0.317326, 0.84353, 2.31003", \
            "0.0549879, 0.317653, 0.84391, 2.31088" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.306723, 0.564889, 0.997418, 2.19415", \
            "0.492353, 0.750722, 1.18422, 2.38585", \
            "0.789309, 1.05095, 1.48379, 2.68816", \
            "1.0111, 1.27763, 1.71039, 2.9145" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0524579, 0.35358, 0.938863, 2.57097", \
            "0.0544538, 0.353216, 0.938807, 2.57103", \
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
            "0.0304641, 0.0300726, 0.0299982, 0.0299712", \
            "0.0346456, 0.0345323, 0.0344482, 0.0343584", \
            "0.0496222, 0.0495835, 0.0495446, 0.0494887", \
            "0.067519, 0.0674951, 0.067471, 0.0674322" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0460913, 0.0456729, 0.0456401, 0.0456758", \
            "0.0490741, 0.0489554, 0.0488904, 0.0490408", \
            "0.0600149, 0.0599685, 0.0599158, 0.0599107", \
            "0.0725911, 0.0725652, 0.0725375, 0.0725" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.02702, 0.0269296, 0.0269344, 0.0269871", \
            "0.0329948, 0.0329773, 0.032974, 0.0330025", \
            "0.0450412, 0.045016, 0.0450163, 0.0450316", \
            "0.0556686, 0.0556321, 0.0556376, 0.0556507" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.026611, 0.0265901, 0.0266, 0.0266299", \
            "0.0334198, 0.0333918, 0.0333939, 0.0334169", \
            "0.0457812, 0.0457421, 0.0457545, 0.0457451", \
            "0.05664, 0.0565849, 0.0565857, 0.0566122" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0100291;
      rise_capacitance : 0.00995663;
      rise_capacitance_range (0.00813416, 0.00995663);
      fall_capacitance : 0.0101016;
      fall_capacitance_range (0.00812645, 0.0101016);
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.22529, -0.349665, -0.437397, -0.542581", \
            "-0.491676, -0.585561, -0.648934, -0.738955", \
            "-0.767606, -0.830186, -0.901375, -0.985988", \
            "-1.12298, -1.16552, -1.29762, -1.40333" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.263244, -0.379383, -0.444929, -0.534588", \
            "-0.505355, -0.647687, -0.735767, -0.825055", \
            "-0.748246, -0.920962, -1.1119, -1.25306", \
            "-1.02899, -1.22155, -1.55086, -1.86792" \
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
            "0.225659, 0.350022, 0.437705, 0.542843", \
            "0.492039, 0.585829, 0.649331, 0.739261", \
            "0.767921, 0.830587, 0.901906, 0.986361", \
            "1.12325, 1.16583, 1.29799, 1.4043" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.263612, 0.379739, 0.445237, 0.534849", \
            "0.505711, 0.647952, 0.736161, 0.82536", \
            "0.748554, 0.92175, 1.11217, 1.25343", \
            "1.02925, 1.22247, 1.5516, 1.86839" \
          );
        }
      }
      internal_power () {
        when : "!E&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00590831, 0.00527611, 0.0065704, 0.0089073");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0143409, 0.0138699, 0.0151399, 0.017435");
        }
      }
      internal_power () {
        when : "!E&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00181473, 0.00117142, 0.00245801, 0.00479457");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0184765, 0.0179953, 0.0192559, 0.0215478");
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0106295;
      rise_capacitance : 0.0104791;
      rise_capacitance_range (0.00880651, 0.0104791);
      fall_capacitance : 0.0107798;
      fall_capacitance_range (0.00895896, 0.0107798);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.18642, 1.68598, 4.12385, 8.18696");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.000110012, -0.000161107, 0.00124275, 0.00360354");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0111434, 0.0110306, 0.0123919, 0.0147012");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.000861363, 0.00059894, 0.00200112, 0.00436179");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0103885, 0.0102746, 0.011634, 0.0139431");
        }
      }
    }
    latch ("IQ","IQN") {
      data_in : "D";
      enable : "E";
    }
  }
}
