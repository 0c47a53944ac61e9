/* The fast cell_rise of small.lib in 100 ps and fF, with the loads on
   index_1 as its template says. */
library (swapped_pad) {
  time_unit : "100ps" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;

  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }

  cell (small_pad_cell) {
    pin (PAD) {
      direction : inout ;
      capacitance : 1000 ;
      timing () {
        related_pin : "OUT" ;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        cell_rise (load_first) {
          index_1 ("1500, 3000, 7000") ;
          index_2 ("1, 5, 15") ;
          values ("10, 11, 13", \
                  "12, 14, 17", \
                  "20, 25, 31") ;
        }
      }
    }
  }
}
