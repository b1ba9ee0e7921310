/* Made-up Liberty of the sequential cells for the seqtiming tests */
library (seqtiming_case) {
  cell (damask_c2dff_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "0.4, 0.6", "0.5, 0.7" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "0.3, 0.5", "0.3, 0.5" );
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "-0.4, -0.6", "-0.5, -0.7" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "0.001, 0.001", "0.001, 0.001" );
        }
      }
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CKN";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.5, 1.5");
          index_2 ("0.001, 0.049");
          values ( "0.6, 0.84", "0.8, 1.04" );
        }
        cell_fall (delay_template) {
          index_1 ("0.5, 1.5");
          index_2 ("0.001, 0.049");
          values ( "1.0, 1.0", "1.2, 1.2" );
        }
      }
    }
  }
  cell (damask_c2latch_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "0.2, 0.2", "0.2, 0.2" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "0.3, 0.3", "0.3, 0.3" );
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "-0.2, -0.2", "-0.2, -0.2" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 1.5");
          values ( "-0.3, -0.3", "-0.3, -0.3" );
        }
      }
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "D";
        timing_type : combinational;
      }
      timing () {
        related_pin : "CKN";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.5, 1.5");
          index_2 ("0.001, 0.049");
          values ( "0.5, 0.5", "0.7, 0.7" );
        }
        cell_fall (delay_template) {
          index_1 ("0.5, 1.5");
          index_2 ("0.001, 0.049");
          values ( "0.9, 0.9", "1.1, 1.1" );
        }
      }
    }
  }
}
