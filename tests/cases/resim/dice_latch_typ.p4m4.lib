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
 50 fF load), scaled so that its 20 %-80 % time equals the index
 (char/edges.py).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.

 Setup and hold (D's 50 % point against the falling E's) are judged on the
 state the cell settles in, 1 ns after E has fallen below 10 % and D has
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
            "0.203191, 0.343274, 0.577779, 1.23216", \
            "0.364607, 0.504739, 0.739911, 1.39435", \
            "0.667508, 0.808532, 1.04405, 1.69904", \
            "0.972785, 1.11444, 1.35003, 2.00528" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0332576, 0.204834, 0.545239, 1.49467", \
            "0.0316113, 0.204715, 0.545391, 1.49479", \
            "0.0313227, 0.205089, 0.545499, 1.49497", \
            "0.0317624, 0.204985, 0.545575, 1.49501" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.235811, 0.390171, 0.64426, 1.3429", \
            "0.378149, 0.532922, 0.789138, 1.49872", \
            "0.617387, 0.774012, 1.03105, 1.74466", \
            "0.812151, 0.970175, 1.22727, 1.94141" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0325532, 0.211347, 0.559696, 1.53273", \
            "0.0316987, 0.211507, 0.559813, 1.53269", \
            "0.0321574, 0.212059, 0.560466, 1.53341", \
            "0.0333785, 0.212659, 0.560599, 1.53391" \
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
            "0.177486, 0.31763, 0.552695, 1.20463", \
            "0.332609, 0.473006, 0.741996, 1.36293", \
            "0.540789, 0.682623, 0.918508, 1.57427", \
            "0.696132, 0.839235, 1.07504, 1.73089" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0317582, 0.204618, 0.54531, 1.49473", \
            "0.0320331, 0.204984, 0.545296, 1.4948", \
            "0.0340283, 0.205152, 0.545969, 1.49541", \
            "0.0354595, 0.205588, 0.54593, 1.49573" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.188464, 0.343535, 0.599776, 1.30659", \
            "0.344508, 0.499772, 0.756348, 1.4679", \
            "0.555245, 0.713578, 0.969611, 1.68211", \
            "0.711709, 0.872418, 1.12858, 1.84121" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0318252, 0.21139, 0.559737, 1.53266", \
            "0.0338888, 0.211115, 0.559428, 1.53263", \
            "0.0397599, 0.211229, 0.558481, 1.53139", \
            "0.043037, 0.211681, 0.558725, 1.53093" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0380178, 0.0375321, 0.0374363, 0.0373844", \
            "0.0486004, 0.0484882, 0.0483983, 0.0483139", \
            "0.0800498, 0.0800202, 0.0799935, 0.0799274", \
            "0.119556, 0.119514, 0.119499, 0.119455" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0581615, 0.0577284, 0.057718, 0.0577994", \
            "0.0652429, 0.0651421, 0.0650616, 0.0652717", \
            "0.0855221, 0.085501, 0.0854517, 0.0854257", \
            "0.107315, 0.107285, 0.107263, 0.10723" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0343078, 0.0341932, 0.0341859, 0.0342101", \
            "0.0471042, 0.0470425, 0.0470457, 0.0470635", \
            "0.0701483, 0.0700663, 0.0700648, 0.0700619", \
            "0.0928534, 0.0927695, 0.0927595, 0.0927911" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0336864, 0.0337051, 0.0337221, 0.0337391", \
            "0.0475326, 0.047505, 0.0475102, 0.047518", \
            "0.0712037, 0.0711217, 0.0711206, 0.0711438", \
            "0.094268, 0.0941699, 0.0941671, 0.0941977" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0103722;
      rise_capacitance : 0.0103051;
      rise_capacitance_range (0.00840339, 0.0103051);
      fall_capacitance : 0.0104393;
      fall_capacitance_range (0.00843644, 0.0104393);
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.140253, -0.260307, -0.34326, -0.45197", \
            "-0.363547, -0.459628, -0.527322, -0.622939", \
            "-0.5813, -0.680303, -0.771877, -0.874857", \
            "-0.877358, -0.985412, -1.16029, -1.29232" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.166854, -0.280002, -0.351058, -0.451288", \
            "-0.36643, -0.523772, -0.630043, -0.750836", \
            "-0.538863, -0.742844, -0.973525, -1.17013", \
            "-0.72875, -0.95344, -1.32591, -1.7473" \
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
            "0.140747, 0.260605, 0.34354, 0.452467", \
            "0.36385, 0.460104, 0.527691, 0.623232", \
            "0.581586, 0.680676, 0.772129, 0.875217", \
            "0.877613, 0.985711, 1.16102, 1.29326" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.167346, 0.280299, 0.351337, 0.451784", \
            "0.366727, 0.524243, 0.630409, 0.751127", \
            "0.539142, 0.743576, 0.973773, 1.17048", \
            "0.728998, 0.953731, 1.32627, 1.74776" \
          );
        }
      }
      internal_power () {
        when : "!E&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00695969, 0.00681442, 0.011089, 0.0179008");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0176307, 0.0177654, 0.022152, 0.0290545");
        }
      }
      internal_power () {
        when : "!E&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00191101, 0.00174316, 0.00600882, 0.0128192");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0227378, 0.0228565, 0.0272343, 0.0341356");
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0109876;
      rise_capacitance : 0.0108372;
      rise_capacitance_range (0.00910292, 0.0108372);
      fall_capacitance : 0.011138;
      fall_capacitance_range (0.00932937, 0.011138);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.118611, 1.74201, 4.2609, 8.45906");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("-0.000146432, 0.000173638, 0.0045498, 0.0113364");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0137263, 0.0143112, 0.0187682, 0.0256217");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.000784465, 0.00111137, 0.00548623, 0.0122728");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.012791, 0.0133717, 0.0178268, 0.0246805");
        }
      }
    }
    latch ("IQ","IQN") {
      data_in : "D";
      enable : "E";
    }
  }
}
