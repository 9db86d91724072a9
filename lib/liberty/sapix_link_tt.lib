/* SAPIX link blocks, corner tt (mos_tt, hbt_typ, res_typ), written by flow/linklib.tcl
   from the blocks' bench results and extracted netlists. Analog blocks: the arcs are the
   benches' single-point delays (scalar), for timing into and out of the blocks. */
library (sapix_link_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 2.5;
  voltage_map (V0P00, 0);
  voltage_map (V2P50, 2.5);
  voltage_map (V1P20, 1.2);
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  cell (cml) {
    area : 7371.71;
    dont_touch : true;
    dont_use : true;
    /* arcs: IP 0 -> 2.5 V edges of 25 ps, 25 C, VDD 2.5 V, VT 2.5 V, OUTN 25.0 ohm to VT + 300.0 fF; transitions: 20-80 % of OUTN's swing in the bench's lowest-frequency run */
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "V0P00";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "V2P50";
    }
    pin (OUTN) {
      direction : output;
      timing () {
        related_pin : "IP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.0108");
        }
        cell_fall (scalar) {
          values ("0.0174");
        }
        rise_transition (scalar) {
          values ("0.0135221");
        }
        fall_transition (scalar) {
          values ("0.0103406");
        }
      }
    }
    pin (OUTP) {
      direction : output;
    }
    pin (VT) {
      direction : inout;
    }
    pin (IP) {
      direction : input;
      capacitance : 0.729728;
    }
    pin (IPB) {
      direction : input;
      capacitance : 0.711032;
    }
  }
  cell (loadctl) {
    area : 423.66;
    dont_touch : true;
    dont_use : true;
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "V0P00";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "V2P50";
    }
    pin (VT) {
      direction : input;
    }
    pin (V1) {
      direction : output;
    }
    pin (V2) {
      direction : output;
    }
  }
  cell (lsup) {
    area : 1694.48;
    dont_touch : true;
    dont_use : true;
    /* arcs: 25 C, VDD 1.20 V, VDDA 2.50 V, A 0 -> VDD edges of 30 ps, Y into 0.550 pF; delays A at VDD/2 to Y at VDDA/2 */
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "V0P00";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "V1P20";
    }
    pg_pin (VDDA) {
      pg_type : primary_power;
      voltage_name : "V2P50";
    }
    pin (A) {
      direction : input;
      capacitance : 0.121483;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.6448");
        }
        cell_fall (scalar) {
          values ("0.8118");
        }
        rise_transition (scalar) {
          values ("0.1536");
        }
        fall_transition (scalar) {
          values ("0.1222");
        }
      }
    }
  }
  cell (uib) {
    area : 5289.03;
    dont_touch : true;
    dont_use : true;
    /* arcs: differential input through the bench's source resistors, VT 2.5 V, VDD 2.5 V, 50.0 fF on each output; delays from the input difference's zero crossing to the output difference's; transitions: 20-80 % of the output difference (OUTP - OUTN) in the bench's lowest-frequency run */
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "V0P00";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "V2P50";
    }
    pin (OUTN) {
      direction : output;
      timing () {
        related_pin : "INN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.0555");
        }
        cell_fall (scalar) {
          values ("0.0555");
        }
        rise_transition (scalar) {
          values ("0.079678");
        }
        fall_transition (scalar) {
          values ("0.0873885");
        }
      }
    }
    pin (OUTP) {
      direction : output;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.0555");
        }
        cell_fall (scalar) {
          values ("0.0555");
        }
        rise_transition (scalar) {
          values ("0.079678");
        }
        fall_transition (scalar) {
          values ("0.0873885");
        }
      }
    }
    pin (VT) {
      direction : inout;
    }
    pin (V1) {
      direction : input;
    }
    pin (V2) {
      direction : input;
    }
    pin (INP) {
      direction : input;
    }
    pin (INN) {
      direction : input;
    }
  }
  cell (uod1) {
    area : 7049.03;
    dont_touch : true;
    dont_use : true;
    /* arcs: IP 0 -> 2.5 V edges of 25 ps, 25 C, VDD 2.5 V, VT 2.5 V, OUT 25.0 ohm to VT + 300.0 fF; transitions: 20-80 % of OUT's swing in the bench's lowest-frequency run */
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "V2P50";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "V0P00";
    }
    pin (VT) {
      direction : inout;
    }
    pin (IP) {
      direction : input;
      capacitance : 0.440856;
    }
    pin (OUT) {
      direction : output;
      timing () {
        related_pin : "IP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.0363");
        }
        cell_fall (scalar) {
          values ("0.0483");
        }
        rise_transition (scalar) {
          values ("0.0599474");
        }
        fall_transition (scalar) {
          values ("0.0671361");
        }
      }
    }
  }
  cell (vref) {
    area : 827.499;
    dont_touch : true;
    dont_use : true;
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "V0P00";
    }
    pin (VT) {
      direction : inout;
    }
    pin (VREF) {
      direction : output;
    }
  }
}
