/* The fast OUT to PAD arc with a row of cell_fall one value short */
library (garbled_row) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;

  lu_table_template (del_3_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 1.5") ;
    index_2 ("1.5, 3.0, 7.0") ;
  }

  cell (small_pad_cell) {
    pin (PAD) {
      direction : inout ;
      capacitance : 1.0 ;
      timing () {
        related_pin : "OUT" ;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        cell_rise (del_3_3) {
          values ("1.0, 1.2, 2.0", \
                  "1.1, 1.4, 2.5", \
                  "1.3, 1.7, 3.1") ;
        }
        cell_fall (del_3_3) {
          values ("2.0, 2.2, 3.0", \
                  "2.1, 2.4", \
                  "2.3, 2.7, 4.1") ;
        }
      }
    }
  }
}
