library ("lexadd_history_case") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("lexadd_table") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
  }
  /* Every value is its base plus 0.01 ns a slew index and 0.001 ns a load index */
  cell ("lexadd__xor2_4t_1") {
    pin ("A") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("X") {
      direction : "output";
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        when : "!B";
        cell_rise ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.1000, 0.1010, 0.1020, 0.1030, 0.1040", \
            "0.1100, 0.1110, 0.1120, 0.1130, 0.1140", \
            "0.1200, 0.1210, 0.1220, 0.1230, 0.1240", \
            "0.1300, 0.1310, 0.1320, 0.1330, 0.1340", \
            "0.1400, 0.1410, 0.1420, 0.1430, 0.1440");
        }
        rise_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.2000, 0.2010, 0.2020, 0.2030, 0.2040", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440");
        }
        cell_fall ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.3000, 0.3010, 0.3020, 0.3030, 0.3040", \
            "0.3100, 0.3110, 0.3120, 0.3130, 0.3140", \
            "0.3200, 0.3210, 0.3220, 0.3230, 0.3240", \
            "0.3300, 0.3310, 0.3320, 0.3330, 0.3340", \
            "0.3400, 0.3410, 0.3420, 0.3430, 0.3440");
        }
        fall_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.4000, 0.4010, 0.4020, 0.4030, 0.4040", \
            "0.4100, 0.4110, 0.4120, 0.4130, 0.4140", \
            "0.4200, 0.4210, 0.4220, 0.4230, 0.4240", \
            "0.4300, 0.4310, 0.4320, 0.4330, 0.4340", \
            "0.4400, 0.4410, 0.4420, 0.4430, 0.4440");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        when : "B";
        cell_rise ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040", \
            "0.5100, 0.5110, 0.5120, 0.5130, 0.5140", \
            "0.5200, 0.5210, 0.5220, 0.5230, 0.5240", \
            "0.5300, 0.5310, 0.5320, 0.5330, 0.5340", \
            "0.5400, 0.5410, 0.5420, 0.5430, 0.5440");
        }
        rise_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.6000, 0.6010, 0.6020, 0.6030, 0.6040", \
            "0.6100, 0.6110, 0.6120, 0.6130, 0.6140", \
            "0.6200, 0.6210, 0.6220, 0.6230, 0.6240", \
            "0.6300, 0.6310, 0.6320, 0.6330, 0.6340", \
            "0.6400, 0.6410, 0.6420, 0.6430, 0.6440");
        }
        cell_fall ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.7000, 0.7010, 0.7020, 0.7030, 0.7040", \
            "0.7100, 0.7110, 0.7120, 0.7130, 0.7140", \
            "0.7200, 0.7210, 0.7220, 0.7230, 0.7240", \
            "0.7300, 0.7310, 0.7320, 0.7330, 0.7340", \
            "0.7400, 0.7410, 0.7420, 0.7430, 0.7440");
        }
        fall_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.8000, 0.8010, 0.8020, 0.8030, 0.8040", \
            "0.8100, 0.8110, 0.8120, 0.8130, 0.8140", \
            "0.8200, 0.8210, 0.8220, 0.8230, 0.8240", \
            "0.8300, 0.8310, 0.8320, 0.8330, 0.8340", \
            "0.8400, 0.8410, 0.8420, 0.8430, 0.8440");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        when : "!A";
        cell_rise ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.9000, 0.9010, 0.9020, 0.9030, 0.9040", \
            "0.9100, 0.9110, 0.9120, 0.9130, 0.9140", \
            "0.9200, 0.9210, 0.9220, 0.9230, 0.9240", \
            "0.9300, 0.9310, 0.9320, 0.9330, 0.9340", \
            "0.9400, 0.9410, 0.9420, 0.9430, 0.9440");
        }
        rise_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.0000, 1.0010, 1.0020, 1.0030, 1.0040", \
            "1.0100, 1.0110, 1.0120, 1.0130, 1.0140", \
            "1.0200, 1.0210, 1.0220, 1.0230, 1.0240", \
            "1.0300, 1.0310, 1.0320, 1.0330, 1.0340", \
            "1.0400, 1.0410, 1.0420, 1.0430, 1.0440");
        }
        cell_fall ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.1000, 1.1010, 1.1020, 1.1030, 1.1040", \
            "1.1100, 1.1110, 1.1120, 1.1130, 1.1140", \
            "1.1200, 1.1210, 1.1220, 1.1230, 1.1240", \
            "1.1300, 1.1310, 1.1320, 1.1330, 1.1340", \
            "1.1400, 1.1410, 1.1420, 1.1430, 1.1440");
        }
        fall_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.2000, 1.2010, 1.2020, 1.2030, 1.2040", \
            "1.2100, 1.2110, 1.2120, 1.2130, 1.2140", \
            "1.2200, 1.2210, 1.2220, 1.2230, 1.2240", \
            "1.2300, 1.2310, 1.2320, 1.2330, 1.2340", \
            "1.2400, 1.2410, 1.2420, 1.2430, 1.2440");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        when : "A";
        cell_rise ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.3000, 1.3010, 1.3020, 1.3030, 1.3040", \
            "1.3100, 1.3110, 1.3120, 1.3130, 1.3140", \
            "1.3200, 1.3210, 1.3220, 1.3230, 1.3240", \
            "1.3300, 1.3310, 1.3320, 1.3330, 1.3340", \
            "1.3400, 1.3410, 1.3420, 1.3430, 1.3440");
        }
        rise_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.4000, 1.4010, 1.4020, 1.4030, 1.4040", \
            "1.4100, 1.4110, 1.4120, 1.4130, 1.4140", \
            "1.4200, 1.4210, 1.4220, 1.4230, 1.4240", \
            "1.4300, 1.4310, 1.4320, 1.4330, 1.4340", \
            "1.4400, 1.4410, 1.4420, 1.4430, 1.4440");
        }
        cell_fall ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.5000, 1.5010, 1.5020, 1.5030, 1.5040", \
            "1.5100, 1.5110, 1.5120, 1.5130, 1.5140", \
            "1.5200, 1.5210, 1.5220, 1.5230, 1.5240", \
            "1.5300, 1.5310, 1.5320, 1.5330, 1.5340", \
            "1.5400, 1.5410, 1.5420, 1.5430, 1.5440");
        }
        fall_transition ("lexadd_table") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("1.6000, 1.6010, 1.6020, 1.6030, 1.6040", \
            "1.6100, 1.6110, 1.6120, 1.6130, 1.6140", \
            "1.6200, 1.6210, 1.6220, 1.6230, 1.6240", \
            "1.6300, 1.6310, 1.6320, 1.6330, 1.6340", \
            "1.6400, 1.6410, 1.6420, 1.6430, 1.6440");
        }
      }
    }
  }
}
