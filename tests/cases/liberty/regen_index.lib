/*
 dice_latch, typ corner: mos_tt, 1.20 V, 25 C (eslice specification,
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
  operating_conditions (dice_latch_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : dice_latch_typ_1p20V_25C;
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
    cell_leakage_power : 361.274;
    leakage_power () {
      value : 309.431;
      when : "!D&!E&!Q";
    }
    leakage_power () {
      value : 399.793;
      when : "!D&!E&Q";
    }
    leakage_power () {
      value : 446.558;
      when : "D&!E&!Q";
    }
    leakage_power () {
      value : 289.242;
      when : "D&!E&Q";
    }
    leakage_power () {
      value : 371.403;
      when : "!D&E&!Q";
    }
    leakage_power () {
      value : 351.214;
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
          index_1 ("abc, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.203437, 0.343508, 0.578149", \
            "0.364627, 0.504473, 0.739677", \
            "0.668004, 0.808505, 1.04416" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0335927, 0.204456, 0.545184", \
            "0.0319055, 0.204491, 0.545247", \
            "0.0315748, 0.204714, 0.545397" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.235795, 0.389986, 0.644087", \
            "0.378195, 0.5327, 0.788969", \
            "0.617738, 0.773852, 1.03098" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0328171, 0.211091, 0.559629", \
            "0.0320173, 0.211302, 0.559762", \
            "0.0324032, 0.211836, 0.560492" \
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
            "0.177459, 0.317536, 0.552759", \
            "0.332917, 0.473071, 0.708837", \
            "0.540969, 0.682563, 0.918641" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0320605, 0.204395, 0.545184", \
            "0.0322916, 0.204595, 0.54538", \
            "0.0342545, 0.204993, 0.545951" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.188469, 0.343303, 0.59963", \
            "0.344741, 0.499794, 0.756378", \
            "0.555482, 0.713579, 0.969714" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0321002, 0.21101, 0.559626", \
            "0.034174, 0.210682, 0.559308", \
            "0.0398414, 0.210776, 0.55839" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.011861;
      rise_capacitance : 0.0118819;
      fall_capacitance : 0.01184;
      timing () {
        related_pin : "E";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.139502, -0.22613, -0.335218", \
            "-0.292646, -0.367717, -0.459876", \
            "-0.580167, -0.631339, -0.766752" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.168434, -0.249555, -0.343177", \
            "-0.306869, -0.404909, -0.522687", \
            "-0.538189, -0.652822, -0.970769" \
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
            "0.15829, 0.331823, 0.935636", \
            "0.311364, 0.44809, 0.966289", \
            "0.589345, 0.675053, 1.14712" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.199923, 0.340347, 0.893599", \
            "0.335241, 0.466856, 0.995288", \
            "0.562472, 0.692206, 1.24262" \
          );
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0123035;
      rise_capacitance : 0.0127628;
      fall_capacitance : 0.0118441;
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.3294, 1.263");
          values ("0.127629, 0.3168, 0.558352");
        }
      }
    }
    latch ("IQ","IQN") {
      data_in : "D";
      enable : "E";
    }
  }
}
