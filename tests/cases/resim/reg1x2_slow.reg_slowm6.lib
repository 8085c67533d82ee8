/*
 reg1x2, slow corner: mos_ss, 1.08 V, 125 C (eslice specification, section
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
library (reg1x2_slow_1p08V_125C) {
  comment : "eslice reg1x2, slow corner (eslice specification, section 9)";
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
  operating_conditions (reg1x2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : reg1x2_slow_1p08V_125C;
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
    cell_leakage_power : 4114.99;
    leakage_power () {
      value : 3375.33;
      when : "!D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3743.95;
      when : "!D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3742.9;
      when : "!D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4111.53;
      when : "!D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4337.69;
      when : "D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3342.72;
      when : "D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4705.26;
      when : "D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 3710.3;
      when : "D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4337.69;
      when : "!D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4706.31;
      when : "!D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3341.67;
      when : "!D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 3710.3;
      when : "!D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 5300.05;
      when : "D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4305.08;
      when : "D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4304.03;
      when : "D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 3309.07;
      when : "D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4512.11;
      when : "!D[0]&!D[1]&E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4479.51;
      when : "D[0]&!D[1]&E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4478.46;
      when : "!D[0]&D[1]&E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4445.85;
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
              "0.342722, 0.560505, 0.927095", \
              "0.529072, 0.746989, 1.11429", \
              "0.913983, 1.13245, 1.50082" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0542347, 0.318209, 0.844483", \
              "0.0525128, 0.318245, 0.844503", \
              "0.0512175, 0.318477, 0.844718" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.390326, 0.646504, 1.07637", \
              "0.556948, 0.813548, 1.24556", \
              "0.890734, 1.14851, 1.58215" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0570728, 0.355602, 0.940842", \
              "0.0560684, 0.355597, 0.940843", \
              "0.0547193, 0.356292, 0.941468" \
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
              "0.296245, 0.51456, 0.881768", \
              "0.479955, 0.698478, 1.00796", \
              "0.778332, 0.99814, 1.36748" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0520444, 0.318108, 0.844482", \
              "0.0521015, 0.318366, 0.844557", \
              "0.0537314, 0.319073, 0.845513" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.314625, 0.57193, 1.00411", \
              "0.50052, 0.758162, 1.19156", \
              "0.799097, 1.06063, 1.49347" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0553296, 0.355496, 0.94084", \
              "0.0576287, 0.355192, 0.940766", \
              "0.0673507, 0.354742, 0.939379" \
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
              "0.357038, 0.576751, 0.943328", \
              "0.54536, 0.765068, 1.13237", \
              "0.939826, 1.15994, 1.52829" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.056641, 0.318505, 0.844563", \
              "0.0550059, 0.318524, 0.844583", \
              "0.0535105, 0.318759, 0.844787" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.405504, 0.663291, 1.09313", \
              "0.573396, 0.831443, 1.26348", \
              "0.913447, 1.17263, 1.60626" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0587242, 0.355952, 0.940935", \
              "0.0576221, 0.355923, 0.940933", \
              "0.0563134, 0.356656, 0.941533" \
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
              "0.306055, 0.526218, 0.893417", \
              "0.489939, 0.710178, 1.07852", \
              "0.794173, 1.01543, 1.38474" \
            );
          }
          rise_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0546352, 0.318399, 0.844562", \
              "0.0546789, 0.318636, 0.844629", \
              "0.0561244, 0.319309, 0.845556" \
            );
          }
          cell_fall (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.3253, 0.584188, 1.01638", \
              "0.510889, 0.770251, 1.20366", \
              "0.811737, 1.07576, 1.50862" \
            );
          }
          fall_transition (TIMING_DELAY_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.001, 0.039, 0.108");
            values ( \
              "0.0572605, 0.35584, 0.940929", \
              "0.0596177, 0.355572, 0.940868", \
              "0.0700214, 0.355222, 0.939514" \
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
        capacitance : 0.0118932;
        rise_capacitance : 0.0119113;
        fall_capacitance : 0.0118752;
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.226852, -0.312157, -0.441721", \
              "-0.406359, -0.477982, -0.58637", \
              "-0.770515, -0.800564, -0.906282" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.276645, -0.347695, -0.45083", \
              "-0.4408, -0.517425, -0.637106", \
              "-0.758104, -0.856149, -1.11902" \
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
              "0.260151, 0.417058, 0.993395", \
              "0.438192, 0.569498, 1.09156", \
              "0.798724, 0.856042, 1.28642" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "0.334637, 0.442231, 0.992956", \
              "0.489698, 0.589234, 1.12872", \
              "0.808146, 0.906313, 1.43641" \
            );
          }
        }
      }
      pin (D[1]) {
        direction : "input";
        max_transition : 1.263;
        capacitance : 0.0118859;
        rise_capacitance : 0.0119041;
        fall_capacitance : 0.0118677;
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.242709, -0.32527, -0.458438", \
              "-0.425812, -0.4989, -0.60699", \
              "-0.798724, -0.822755, -0.938634" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "-0.289184, -0.363994, -0.484192", \
              "-0.45547, -0.534758, -0.667205", \
              "-0.774785, -0.876214, -1.15681" \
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
              "0.272836, 0.43017, 1.01011", \
              "0.454108, 0.587801, 1.12249", \
              "0.826933, 0.889328, 1.32686" \
            );
          }
          fall_constraint (CONSTRAINT_3x3) {
            index_1 ("0.0186, 0.3294, 1.263");
            index_2 ("0.0186, 0.3294, 1.263");
            values ( \
              "0.348744, 0.45527, 1.00964", \
              "0.504367, 0.601614, 1.13875", \
              "0.824827, 0.926379, 1.45152" \
            );
          }
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.024737;
      rise_capacitance : 0.0256533;
      fall_capacitance : 0.0238207;
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.3294, 1.263");
          values ("0.220871, 0.445063, 0.775006");
        }
      }
    }
    latch_bank ("IQ","IQN",2) {
      data_in : "D";
      enable : "E";
    }
  }
}
