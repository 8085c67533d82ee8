/*
 dice_latch, slow corner: mos_ss, 1.08 V, 125 C (eslice specification,
 section 9). Written by the eslice characterizer (char/eslice_char.py,
 ngspice in batch) from build/dice_latch/ext/dice_latch.spice (Magic
 extraction with parasitic capacitance, every MOS with pre_layout=0).

 Thresholds as the kit's: delay at 50 % of input and output, slew
 20 %-80 %, slew_derate_from_library 1.

 Axes: a subset of the kit's own indices (template TIMING_DELAY_7x7ds1 of
 the kit's typ Liberty): input slews 0.0186, 0.3294, 1.263 ns (kit
 positions 1, 4, 6 of 7); loads 0.001, 0.039, 0.108 pF (kit positions 1, 3,
 5 of 7).  Setup and hold tables: index_1 the D slew, index_2 the E slew,
 the same values; min_pulse_width: the E slew; 0.001 pF on every output for
 these.

 Input edges: the output edge of an inverter (0.74/1.12 um, fast input,
 50 fF load), scaled so that its 20 %-80 % time equals the index
 (char/edges.py).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.

 Setup and hold (D against the falling E, D's 50 % point to E's): the
 sample time is 0.5 ns after E has fallen below 10 % and D has passed 90 %
 of its swing.  Setup passes when Q is within 10 % of the new rail at the
 sample time and Q's 50 % point follows D's by at most 1.1 x the D->Q delay
 with E held open (same slews and load).  Hold passes when Q never crosses
 50 % toward the new value and is within 10 % of the old rail at the sample
 time.  min_pulse_width of E high (50 % to 50 %): Q within 10 % of the new
 rail 0.5 ns after the pulse has fallen below 10 %, for both data values
 (the greater width is written).

 Each setup, hold and width is the passing end of a bracket whose ends were
 simulated (low end fails, high end passes), then halved a fixed number of
 times set by the bracket width, until it was under 2 ps or 1 % of the
 larger input slew, whichever is larger.

 Pin capacitance: the charge drawn on 0.0186 ns edges, divided by the
 supply; rise and fall are the greatest over the states tried, capacitance
 their mean.  Leakage: DC supply power per state; cell_leakage_power is
 their mean.  Not characterized: internal power, wire loads.

 Size: 3 x 3 tables (a subset of the kit's 7 x 7 and 4 x 4) and the search
 resolution above are chosen so that one cell at both corners runs within 4
 minutes on 2 cores (ngspice, one thread per run, two runs at once).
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
  default_max_capacitance : 0.108;
  default_max_fanout : 8;
  default_max_transition : 1.263;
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
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.039, 0.108");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
  }
  cell (dice_latch) {
    area : 73.1808;
    cell_leakage_power : 2087.26;
    leakage_power () {
      value : 1686.83;
      when : "!D&!E&!Q";
    }
    leakage_power () {
      value : 2055.46;
      when : "!D&!E&Q";
    }
    leakage_power () {
      value : 2649.19;
      when : "D&!E&!Q";
    }
    leakage_power () {
      value : 1654.23;
      when : "D&!E&Q";
    }
    leakage_power () {
      value : 2255.22;
      when : "!D&E&!Q";
    }
    leakage_power () {
      value : 2222.62;
      when : "D&E&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.336209, 0.555512, 0.922577", \
            "0.522372, 0.741501, 1.10915", \
            "0.905291, 1.12486, 1.49344" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0530848, 0.316359, 0.842666", \
            "0.051271, 0.316436, 0.842695", \
            "0.0501503, 0.316737, 0.843033" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.38182, 0.638881, 1.06938", \
            "0.547674, 0.805012, 1.23748", \
            "0.877779, 1.13651, 1.57043" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0540272, 0.353522, 0.938819", \
            "0.0529766, 0.353533, 0.93882", \
            "0.0521819, 0.354388, 0.939593" \
          );
        }
      }
      timing () {
        related_pin : "E";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.290509, 0.509798, 0.877278", \
            "0.473454, 0.692991, 1.06143", \
            "0.769261, 0.990219, 1.35956" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.050599, 0.316264, 0.842665", \
            "0.0508173, 0.316543, 0.842741", \
            "0.0526757, 0.317235, 0.843704" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.307011, 0.564951, 0.997535", \
            "0.492377, 0.750486, 1.18403", \
            "0.789523, 1.05113, 1.48401" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0526025, 0.353437, 0.938814", \
            "0.0545115, 0.353104, 0.938741", \
            "0.0635696, 0.352621, 0.937344" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0116603;
      rise_capacitance : 0.0116778;
      fall_capacitance : 0.0116427;
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.223681, -0.308879, -0.433362", \
            "-0.402822, -0.475367, -0.57606", \
            "-0.761112, -0.789468, -0.898194" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.270376, -0.341176, -0.44249", \
            "-0.432651, -0.512473, -0.627073", \
            "-0.741423, -0.846116, -1.11147" \
          );
        }
      }
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.255394, 0.413779, 0.993395", \
            "0.434655, 0.566883, 1.10187", \
            "0.789321, 0.856042, 1.27833" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.325233, 0.438971, 0.992956", \
            "0.479918, 0.586757, 1.11868", \
            "0.791466, 0.89628, 1.42885" \
          );
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0120486;
      rise_capacitance : 0.0125039;
      fall_capacitance : 0.0115933;
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.3294, 1.263");
          values ("0.205372, 0.4287, 0.738101");
        }
      }
    }
    latch ("IQ","IQN") {
      data_in : "D";
      enable : "E";
    }
  }
}
