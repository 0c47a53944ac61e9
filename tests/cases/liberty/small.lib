/* Small pad cell with OUT to PAD arcs in four modes. Every threshold
   differs, so that a swapped field shows. The timing loads are the power
   loads plus the PAD capacitance of 1.0 pF (finding R29). */
library (small_pad) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1.000000, \
    "pf") ;
  input_threshold_pct_rise : 51.0 ;
  input_threshold_pct_fall : 49.0 ;
  output_threshold_pct_rise : 52.0 ;
  output_threshold_pct_fall : 48.0 ;
  slew_lower_threshold_pct_rise : 10.0 ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_rise : 90.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;

  lu_table_template (del_3_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }
  power_lut_template (power_3_3) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }

  cell ("small_pad_cell") {
    pin (OUT) {
      direction : input ;
      capacitance : 0.040 ;
    }
    pin (PAD) {
      direction : inout ;
      capacitance : 1.000000 ;
      internal_power () {
        related_pin : "OUT" ;
        rise_power (power_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("0.5, 2.0, 6.0") ;
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ;
        }
      }

      /* fast edge, the mode modelled */
      timing () {
        related_pin : "OUT" ;
        timing_type : combinational ;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        cell_rise (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("1.0, 1.2, 2.0", \
                  "1.1, 1.4, 2.5", \
                  "1.3, 1.7, 3.1") ;
        }
        cell_fall (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("2.0, 2.2, 3.0", \
                  "2.1, 2.4, 3.5", \
                  "2.3, 2.7, 4.1") ;
        }
        rise_transition (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("0.5, 0.6, 1.0", "0.5, 0.6, 1.1", "0.6, 0.7, 1.2") ;
        }
        /* indices from the template */
        fall_transition (del_3_3) {
          values ("0.4, 0.5, 0.9", "0.4, 0.5, 1.0", "0.5, 0.6, 1.1") ;
        }
      }

      /* slow edge */
      timing () {
        related_pin : "OUT" ;
        timing_type : combinational ;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )" ;
        cell_rise (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("8.0, 8.2, 9.0", "8.1, 8.4, 9.5", "8.3, 8.7, 10.1") ;
        }
        cell_fall (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("9.0, 9.2, 10.0", "9.1, 9.4, 10.5", "9.3, 9.7, 11.1") ;
        }
      }

      /* two arcs that both hold at DM = 111, SLOW = 0, OE_N = 0 */
      timing () {
        related_pin : "OUT" ;
        when : "DM[2] & DM[1] & DM[0]" ;
        cell_rise (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("5.0, 5.2, 6.0", "5.1, 5.4, 6.5", "5.3, 5.7, 7.1") ;
        }
      }
      timing () {
        related_pin : "OUT" ;
        when : "!OE_N & DM[2] & DM[1] & DM[0] & !SLOW" ;
        cell_rise (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("6.0, 6.2, 7.0", "6.1, 6.4, 7.5", "6.3, 6.7, 8.1") ;
        }
      }

      /* from another pin, in the mode modelled */
      timing () {
        related_pin : "OE_N" ;
        timing_type : three_state_enable ;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW" ;
        cell_rise (del_3_3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("1.5, 3.0, 7.0") ;
          values ("7.0, 7.2, 8.0", "7.1, 7.4, 8.5", "7.3, 7.7, 9.1") ;
        }
        rise_transition (scalar) {
          values ("0.25") ;
        }
      }
    }
  }
}
