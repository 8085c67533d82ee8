/*
 reg1x2, typ corner: mos_tt, 1.20 V, 25 C (eslice specification, section
 9). Written by the eslice characterizer (char/eslice_char.py, ngspice in
 batch) from build/reg1x2/ext/reg1x2.spice (Magic extraction with parasitic
 capacitance, every MOS with pre_layout=0).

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
 sample time is 0.3 ns after E has fallen below 10 % and D has passed 90 %
 of its swing.  Setup passes when Q is within 10 % of the new rail at the
 sample time and Q's 50 % point follows D's by at most 1.1 x the D->Q delay
 with E held open (same slews and load).  Hold passes when Q never crosses
 50 % toward the new value and is within 10 % of the old rail at the sample
 time.  min_pulse_width of E high (50 % to 50 %): Q within 10 % of the new
 rail 0.3 ns after the pulse has fallen below 10 %, for both data values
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
library (reg1x2_typ_1p20V_25C) {
  comment : "eslice reg1x2, typ corner (eslice specification, section 9)";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (reg1x2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : reg1x2_typ_1p20V_25C;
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
  type (bus_D_1_0) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  type (bus_Q_1_0) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell (reg1x2) {
    area : 172.973;
    cell_leakage_power : 722.534;
    leakage_power () {
      value : 618.863;
      when : "!D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 709.225;
      when : "!D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 709.224;
      when : "!D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 799.586;
      when : "!D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 755.99;
      when : "D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 598.675;
      when : "D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 846.351;
      when : "D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 689.036;
      when : "D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 755.99;
      when : "!D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 846.352;
      when : "!D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 598.674;
      when : "!D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 689.036;
      when : "!D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 893.117;
      when : "D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 735.801;
      when : "D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 735.801;
      when : "D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 578.485;
      when : "D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 742.807;
      when : "!D[0]&!D[1]&E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 722.619;
      when : "D[0]&!D[1]&E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 722.618;
      when : "!D[0]&D[1]&E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 702.429;
      when : "D[0]&D[1]&E&Q[0]&Q[1]";
    }
    bus (Q) {
      bus_type : bus_Q_1_0;
      direction : "output";
      function : "IQ";
      pin (Q[0]) {
        direction : "output";
        min_capacitance : 0.001;
        max_capacitance : 0.108;
        timing () {
          related_pin : "D[0]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.207429, 0.346531, 0.580872", \
              "0.368954, 0.50806, 0.743078", \
              "0.674212, 0.814076, 1.04962" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0343227, 0.205645, 0.546356", \
              "0.0328082, 0.205655, 0.54639", \
              "0.0327219, 0.205824, 0.546451" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.240933, 0.394539, 0.648254", \
              "0.384213, 0.538183, 0.794214", \
              "0.6267, 0.78216, 1.03913" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0344932, 0.212338, 0.560835", \
              "0.0337213, 0.212508, 0.56095", \
              "0.0338265, 0.21299, 0.561554" \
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
              "0.180961, 0.320472, 0.555598", \
              "0.337364, 0.476857, 0.750213", \
              "0.547515, 0.688315, 0.924389" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0330289, 0.205568, 0.546354", \
              "0.0331801, 0.205782, 0.546554", \
              "0.0350131, 0.206176, 0.547127" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.193019, 0.347427, 0.60359", \
              "0.349988, 0.504752, 0.761294", \
              "0.562596, 0.720603, 0.976719" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0337656, 0.212245, 0.560833", \
              "0.0360468, 0.211936, 0.560521", \
              "0.0422589, 0.212065, 0.559607" \
            );
          }
        }
      }
      pin (Q[1]) {
        direction : "output";
        min_capacitance : 0.001;
        max_capacitance : 0.108;
        timing () {
          related_pin : "D[1]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.214916, 0.355111, 0.589441", \
              "0.378657, 0.518701, 0.753712", \
              "0.692054, 0.8328, 1.06834" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0357804, 0.205802, 0.546411", \
              "0.0342063, 0.205812, 0.546444", \
              "0.0339581, 0.205992, 0.546499" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.248852, 0.403361, 0.657055", \
              "0.393349, 0.548128, 0.80416", \
              "0.640414, 0.796745, 1.05372" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0354637, 0.212572, 0.560899", \
              "0.0343829, 0.212734, 0.561002", \
              "0.034667, 0.213262, 0.561606" \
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
              "0.186092, 0.326591, 0.561717", \
              "0.34361, 0.484004, 0.719738", \
              "0.558016, 0.699653, 0.935702" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0343624, 0.205748, 0.546414", \
              "0.0346743, 0.205907, 0.5466", \
              "0.036501, 0.206318, 0.547167" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.198579, 0.353877, 0.61005", \
              "0.356008, 0.511783, 0.768341", \
              "0.57119, 0.730663, 0.986793" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0347526, 0.212483, 0.560889", \
              "0.0370567, 0.212203, 0.560589", \
              "0.0436934, 0.212396, 0.559696" \
            );
          }
        }
      }
    }
    bus (D) {
      bus_type : bus_D_1_0;
      direction : "input";
      pin (D[0]) {
        direction : "input";
        max_transition : 1.263;
        capacitance : 0.0120941;
        rise_capacitance : 0.0121155;
        fall_capacitance : 0.0120727;
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.141712, -0.228987, -0.343332", \
              "-0.295765, -0.370153, -0.459876", \
              "-0.580167, -0.631339, -0.774845" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.171691, -0.255229, -0.351272", \
              "-0.312543, -0.407203, -0.532533", \
              "-0.538189, -0.662668, -0.978321" \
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
              "0.1605, 0.33468, 0.935636", \
              "0.314483, 0.450526, 0.966289", \
              "0.598522, 0.675053, 1.16331" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "0.204267, 0.346021, 0.909788", \
              "0.340916, 0.46915, 1.00513", \
              "0.570566, 0.702051, 1.25018" \
            );
          }
        }
      }
      pin (D[1]) {
        direction : "input";
        max_transition : 1.263;
        capacitance : 0.0120871;
        rise_capacitance : 0.0121087;
        fall_capacitance : 0.0120655;
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.150554, -0.237557, -0.351446", \
              "-0.305124, -0.38233, -0.480132", \
              "-0.598522, -0.653196, -0.799124" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.178206, -0.266578, -0.375555", \
              "-0.321055, -0.418675, -0.552225", \
              "-0.554377, -0.672514, -1.00098" \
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
              "0.167131, 0.340393, 0.919408", \
              "0.323842, 0.462703, 0.986545", \
              "0.616877, 0.696911, 1.18759" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "0.212953, 0.351696, 0.917882", \
              "0.349428, 0.478327, 1.02483", \
              "0.586755, 0.711897, 1.26528" \
            );
          }
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0252477;
      rise_capacitance : 0.0261722;
      fall_capacitance : 0.0243232;
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.3294, 1.263");
          values ("0.135706, 0.33107, 0.585369");
        }
      }
    }
    latch_bank ("IQ","IQN",2) {
      data_in : "D";
      enable : "E";
    }
  }
}
