/* Delay tables for the specify filler's tests. Entry [i][j] of table N reads N.ij, so every
   entry differs and the point taken shows in the number. */
library (specify_cases) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (MUTEX2_1) {
    pin (R1) {
      direction : input;
    }
    pin (R2) {
      direction : input;
    }
    pin (G1) {
      direction : output;
      timing () {
        related_pin : "R1";
        timing_type : combinational;
        when : "!R2";
        cell_rise (delay_3x3) {
          values ( \
            "1.00, 1.01, 1.02", \
            "1.10, 1.11, 1.12", \
            "1.20, 1.21, 1.22");
        }
        cell_fall (delay_3x3) {
          values ( \
            "2.00, 2.01, 2.02", \
            "2.10, 2.11, 2.12", \
            "2.20, 2.21, 2.22");
        }
      }
      timing () {
        related_pin : "R1";
        timing_type : combinational;
        when : "R2";
        cell_fall (delay_3x3) {
          values ( \
            "3.00, 3.01, 3.02", \
            "3.10, 3.11, 3.12", \
            "3.20, 3.21, 3.22");
        }
      }
      timing () {
        related_pin : "R2";
        timing_type : combinational;
        when : "R1";
        cell_rise (delay_3x3) {
          values ( \
            "4.00, 4.01, 4.02", \
            "4.10, 4.11, 4.12", \
            "4.20, 4.21, 4.22");
        }
      }
    }
    pin (G2) {
      direction : output;
      timing () {
        related_pin : "R2";
        timing_type : combinational;
        when : "R1";
        cell_fall (delay_3x3) {
          values ( \
            "6.00, 6.01, 6.02", \
            "6.10, 6.11, 6.12", \
            "6.20, 6.21, 6.22");
        }
      }
      timing () {
        related_pin : "R2";
        timing_type : combinational;
        when : "!R1";
        cell_rise (delay_3x3) {
          values ( \
            "7.00, 7.01, 7.02", \
            "7.10, 7.11, 7.12", \
            "7.20, 7.21, 7.22");
        }
        cell_fall (delay_3x3) {
          values ( \
            "5.00, 5.01, 5.02", \
            "5.10, 5.11, 5.12", \
            "5.20, 5.21, 5.22");
        }
      }
      timing () {
        related_pin : "R1";
        timing_type : combinational;
        when : "R2";
        cell_rise (delay_3x3) {
          values ( \
            "8.00, 8.01, 8.02", \
            "8.10, 8.11, 8.12", \
            "8.20, 8.21, 8.22");
        }
      }
    }
  }
  cell (ACP2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          values ( \
            "10.00, 10.01, 10.02", \
            "10.10, 10.11, 10.12", \
            "10.20, 10.21, 10.22");
        }
        cell_fall (delay_3x3) {
          values ( \
            "11.00, 11.01, 11.02", \
            "11.10, 11.11, 11.12", \
            "11.20, 11.21, 11.22");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_3x3) {
          values ( \
            "12.00, 12.01, 12.02", \
            "12.10, 12.11, 12.12", \
            "12.20, 12.21, 12.22");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "A";
        cell_rise (delay_3x3) {
          values ( \
            "13.00, 13.01, 13.02", \
            "13.10, 13.11, 13.12", \
            "13.20, 13.21, 13.22");
        }
      }
    }
  }
  cell (C2R_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (R) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        when : "B";
        fall_constraint (delay_3x3) {
          values ( \
            "20.00, 20.01, 20.02", \
            "20.10, 20.11, 20.12", \
            "20.20, 20.21, 20.22");
        }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B & !R";
        cell_rise (delay_3x3) {
          values ( \
            "21.00, 21.01, 21.02", \
            "21.10, 21.11, 21.12", \
            "21.20, 21.21, 21.22");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B & !R";
        cell_fall (delay_3x3) {
          values ( \
            "22.00, 22.01, 22.02", \
            "22.10, 22.11, 22.12", \
            "22.20, 22.21, 22.22");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "A & !R";
        cell_rise (delay_3x3) {
          values ( \
            "23.00, 23.01, 23.02", \
            "23.10, 23.11, 23.12", \
            "23.20, 23.21, 23.22");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "!A & !R";
        cell_fall (delay_3x3) {
          values ( \
            "24.00, 24.01, 24.02", \
            "24.10, 24.11, 24.12", \
            "24.20, 24.21, 24.22");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : combinational;
        cell_fall (delay_3x3) {
          values ( \
            "25.00, 25.01, 25.02", \
            "25.10, 25.11, 25.12", \
            "25.20, 25.21, 25.22");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : combinational;
        when : "A & B";
        cell_rise (delay_3x3) {
          values ( \
            "26.00, 26.01, 26.02", \
            "26.10, 26.11, 26.12", \
            "26.20, 26.21, 26.22");
        }
      }
    }
  }
}
