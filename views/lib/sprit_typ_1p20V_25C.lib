/* Written by `python -m sprit.characterise sprit_tdc_delay sprit_clkdrv_8` from ngspice runs on the netlists of signoff extract. */
library (sprit_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_operating_conditions : typ_1p20V_25C;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_sprit_tdc_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
    );
    index_2 ( \
      "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
    );
  }
  power_lut_template (energy_sprit_tdc_delay) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
    );
    index_2 ( \
      "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
    );
  }
  lu_table_template (delay_sprit_clkdrv_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
    );
    index_2 ( \
      "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
    );
  }
  power_lut_template (energy_sprit_clkdrv_8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
    );
    index_2 ( \
      "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
    );
  }
  cell (sprit_tdc_delay) {
    area : 9.0720;
    cell_leakage_power : 168.827;
    leakage_power () {
      when : "!A";
      value : 109.204;
    }
    leakage_power () {
      when : "A";
      value : 228.45;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00863819;
      rise_capacitance : 0.00863818;
      rise_capacitance_range (0.00863779, 0.0086412);
      fall_capacitance : 0.00863819;
      fall_capacitance_range (0.00863784, 0.00864123);
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.03;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sprit_tdc_delay) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
          );
          values ( \
            "0.0119691, 0.0128263, 0.0143141, 0.0168481, 0.0211614, 0.0285594, 0.0414163", \
            "0.0150028, 0.0158257, 0.0172716, 0.0197729, 0.0240885, 0.0315336, 0.0444676", \
            "0.0224405, 0.0237325, 0.0258105, 0.0289879, 0.0335294, 0.0409209, 0.0538658", \
            "0.0297477, 0.031691, 0.0348243, 0.0396084, 0.0466098, 0.056428, 0.0699902", \
            "0.0386692, 0.0415209, 0.046123, 0.0532465, 0.0637143, 0.0784879, 0.0986056", \
            "0.0532991, 0.0576453, 0.0648216, 0.0761153, 0.0930882, 0.117632, 0.151869", \
            "0.0659609, 0.0718741, 0.0817247, 0.0972995, 0.120859, 0.155445, 0.204597" \
          );
        }
        rise_transition (delay_sprit_tdc_delay) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
          );
          values ( \
            "0.0114958, 0.0130726, 0.015878, 0.0208176, 0.0295073, 0.0448345, 0.0719508", \
            "0.0124675, 0.0138718, 0.0164238, 0.0210598, 0.0295186, 0.0448368, 0.0719513", \
            "0.0205218, 0.0214731, 0.0233999, 0.0271208, 0.0342588, 0.0478066, 0.073168", \
            "0.0315572, 0.0333718, 0.0363002, 0.0408466, 0.047215, 0.0588605, 0.0815688", \
            "0.0480086, 0.0507001, 0.0550699, 0.0617612, 0.0716189, 0.0857265, 0.106066", \
            "0.0846203, 0.088958, 0.0960347, 0.106951, 0.12352, 0.147149, 0.179659", \
            "0.133069, 0.139022, 0.148988, 0.164521, 0.187989, 0.222151, 0.269799" \
          );
        }
        cell_fall (delay_sprit_tdc_delay) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
          );
          values ( \
            "0.0105632, 0.0112188, 0.0123521, 0.0142683, 0.0175197, 0.0231002, 0.0328187", \
            "0.0137365, 0.0143753, 0.0154927, 0.0174082, 0.0206919, 0.0263237, 0.0361006", \
            "0.0209595, 0.0220753, 0.0238647, 0.0265962, 0.0305643, 0.0362708, 0.0460946", \
            "0.0284529, 0.0301543, 0.0328867, 0.0370813, 0.0431702, 0.0516129, 0.0630408", \
            "0.0381178, 0.0406673, 0.0447683, 0.051048, 0.0602785, 0.0731986, 0.0906667", \
            "0.0548636, 0.0589263, 0.0655762, 0.0758856, 0.0914712, 0.11351, 0.143702", \
            "0.0711256, 0.076754, 0.0860012, 0.100587, 0.122576, 0.154577, 0.198753" \
          );
        }
        fall_transition (delay_sprit_tdc_delay) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
          );
          values ( \
            "0.00794212, 0.00903168, 0.0109563, 0.0143417, 0.0203153, 0.0308433, 0.0494716", \
            "0.00905218, 0.00996462, 0.0116698, 0.0147642, 0.0204493, 0.030855, 0.0494745", \
            "0.0163642, 0.017269, 0.0186444, 0.0208777, 0.0253989, 0.0343047, 0.0512346", \
            "0.0264638, 0.0278198, 0.0299868, 0.0333262, 0.038275, 0.0456122, 0.0600955", \
            "0.0426528, 0.0447487, 0.0480797, 0.053206, 0.0605813, 0.0710232, 0.0853224", \
            "0.0797283, 0.0833574, 0.089221, 0.0980921, 0.111219, 0.12947, 0.153829", \
            "0.129497, 0.134787, 0.143398, 0.156629, 0.176518, 0.204179, 0.241597" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_sprit_tdc_delay) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
          );
          values ( \
            "0.0100796, 0.0101688, 0.0103006, 0.0104705, 0.0106581, 0.0108312, 0.010967", \
            "0.00983073, 0.00989648, 0.0100024, 0.0101572, 0.010359, 0.0105804, 0.0107824", \
            "0.0097017, 0.00972856, 0.00977673, 0.00985926, 0.0099924, 0.0101859, 0.010423", \
            "0.00986518, 0.00986412, 0.00986749, 0.0098835, 0.00992696, 0.0100202, 0.0101811", \
            "0.0104625, 0.010429, 0.0103811, 0.0103204, 0.0102562, 0.0102092, 0.0102094", \
            "0.012801, 0.0127031, 0.0125522, 0.012338, 0.0120599, 0.0117332, 0.0113892", \
            "0.0172264, 0.0170612, 0.0167976, 0.0164053, 0.015863, 0.0151777, 0.0143851" \
          );
        }
        fall_power (energy_sprit_tdc_delay) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00176, 0.00311, 0.00548, 0.00965, 0.017, 0.03" \
          );
          values ( \
            "-0.00188877, -0.00179635, -0.00166579, -0.0015065, -0.00134368, -0.00120463, -0.00110245", \
            "-0.002183, -0.00210452, -0.00198267, -0.00181407, -0.00161285, -0.00141265, -0.00124596", \
            "-0.00239954, -0.00236082, -0.00229294, -0.00218138, -0.0020124, -0.00179138, -0.0015544", \
            "-0.00229, -0.00228407, -0.00226848, -0.00223175, -0.00215443, -0.0020147, -0.0018109", \
            "-0.00173477, -0.00176502, -0.00180706, -0.00185658, -0.00190027, -0.00191268, -0.00185979", \
            "0.00056255, 0.00046379, 0.000311267, 9.49785e-05, -0.000183116, -0.000501351, -0.000821108", \
            "0.00496833, 0.00479984, 0.00453055, 0.00412849, 0.00357087, 0.00286561, 0.00206075" \
          );
        }
      }
    }
  }
  cell (sprit_clkdrv_8) {
    area : 25.4016;
    cell_leakage_power : 644.825;
    leakage_power () {
      when : "!A";
      value : 756.121;
    }
    leakage_power () {
      when : "A";
      value : 533.528;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00847148;
      rise_capacitance : 0.00847143;
      rise_capacitance_range (0.00847104, 0.00847445);
      fall_capacitance : 0.00847153;
      fall_capacitance_range (0.0084712, 0.00847453);
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.12;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_sprit_clkdrv_8) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
          );
          values ( \
            "0.0414371, 0.0421806, 0.043719, 0.0467828, 0.0525327, 0.0635995, 0.086074", \
            "0.044668, 0.0454106, 0.0469478, 0.050009, 0.0557512, 0.0668118, 0.0892929", \
            "0.0546059, 0.0553466, 0.0568797, 0.0599245, 0.0656271, 0.0766476, 0.0991335", \
            "0.0712575, 0.0719886, 0.0735015, 0.0765166, 0.0821728, 0.0931397, 0.11561", \
            "0.0981656, 0.0990313, 0.100807, 0.104238, 0.110385, 0.121651, 0.144033", \
            "0.149108, 0.150248, 0.152608, 0.15719, 0.165203, 0.178473, 0.201721", \
            "0.202319, 0.203669, 0.206479, 0.212087, 0.222175, 0.238797, 0.264889" \
          );
        }
        rise_transition (delay_sprit_clkdrv_8) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
          );
          values ( \
            "0.0187935, 0.0195662, 0.0212863, 0.0251036, 0.0335608, 0.0530707, 0.0979424", \
            "0.0188029, 0.0195773, 0.0212949, 0.0251232, 0.0335797, 0.0530874, 0.097947", \
            "0.0188109, 0.0195927, 0.0213192, 0.0251711, 0.0336604, 0.0531799, 0.0979675", \
            "0.0196498, 0.0203915, 0.0220407, 0.0257827, 0.034088, 0.0534389, 0.0980954", \
            "0.0261515, 0.0268532, 0.0283864, 0.0317261, 0.0391191, 0.056799, 0.099896", \
            "0.0416371, 0.0424587, 0.0442257, 0.0478568, 0.0549812, 0.070445, 0.108867", \
            "0.0606254, 0.0614996, 0.0634267, 0.0675932, 0.0757193, 0.0909433, 0.125105" \
          );
        }
        cell_fall (delay_sprit_clkdrv_8) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
          );
          values ( \
            "0.0504574, 0.0512789, 0.0529755, 0.0563223, 0.0624197, 0.0734309, 0.0940004", \
            "0.0534506, 0.0542706, 0.0559648, 0.0593064, 0.0653979, 0.0764094, 0.0969841", \
            "0.06284, 0.0636579, 0.0653449, 0.0686723, 0.0747368, 0.0857248, 0.106309", \
            "0.0788406, 0.0796486, 0.0813191, 0.0846156, 0.0906404, 0.101607, 0.122216", \
            "0.10636, 0.107248, 0.109086, 0.112655, 0.119042, 0.130348, 0.151059", \
            "0.157445, 0.158551, 0.160856, 0.165376, 0.173328, 0.186632, 0.209081", \
            "0.208691, 0.209966, 0.212661, 0.218079, 0.227799, 0.243907, 0.269325" \
          );
        }
        fall_transition (delay_sprit_clkdrv_8) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
          );
          values ( \
            "0.0215206, 0.0222647, 0.0238635, 0.0272737, 0.0343717, 0.0497039, 0.0836978", \
            "0.0215355, 0.0222761, 0.0238735, 0.0272898, 0.0343945, 0.0497212, 0.0837058", \
            "0.0215311, 0.0222794, 0.0238936, 0.0273306, 0.0344641, 0.0498061, 0.0837777", \
            "0.0217887, 0.0225387, 0.0241635, 0.0276104, 0.0347359, 0.0500114, 0.0839108", \
            "0.0275177, 0.0281881, 0.0296518, 0.0327426, 0.039133, 0.0532534, 0.0858477", \
            "0.0436195, 0.0443299, 0.0458205, 0.0489986, 0.0552007, 0.0680018, 0.0973641", \
            "0.0633746, 0.0640985, 0.0657247, 0.0691418, 0.0758781, 0.0885443, 0.115115" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_sprit_clkdrv_8) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
          );
          values ( \
            "0.0255044, 0.0255934, 0.0257869, 0.0261902, 0.0269086, 0.0278784, 0.0287172", \
            "0.0253101, 0.0253987, 0.0255897, 0.025986, 0.0266854, 0.0276411, 0.0285035", \
            "0.0249321, 0.025013, 0.025185, 0.0255305, 0.0261264, 0.026975, 0.0278606", \
            "0.0246693, 0.0247193, 0.0248309, 0.0250709, 0.025523, 0.0262439, 0.0271294", \
            "0.025005, 0.0250072, 0.0250314, 0.0251296, 0.0253895, 0.0259133, 0.0266934", \
            "0.0276932, 0.0275691, 0.0273695, 0.0271399, 0.0270164, 0.0271323, 0.027581", \
            "0.0334965, 0.0332187, 0.0327086, 0.0319622, 0.03125, 0.0308449, 0.0308513" \
          );
        }
        fall_power (energy_sprit_clkdrv_8) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1" \
          );
          index_2 ( \
            "0.001, 0.00222, 0.00493, 0.011, 0.0243, 0.054, 0.12" \
          );
          values ( \
            "0.0373034, 0.037378, 0.037554, 0.0379523, 0.0386944, 0.0396931, 0.0405569", \
            "0.0370757, 0.0371488, 0.0373211, 0.0377116, 0.0384403, 0.0394361, 0.0403126", \
            "0.0367067, 0.0367743, 0.0369316, 0.0372801, 0.0379247, 0.0388473, 0.0397541", \
            "0.0364972, 0.0365398, 0.0366451, 0.0368954, 0.0373976, 0.0382072, 0.0391507", \
            "0.0369882, 0.0369728, 0.0369732, 0.0370527, 0.0373324, 0.0379301, 0.0388057", \
            "0.0400826, 0.0399234, 0.0396526, 0.0393162, 0.0391154, 0.0392422, 0.0397817", \
            "0.0462567, 0.0459499, 0.0453708, 0.0444791, 0.0435619, 0.0430535, 0.0431023" \
          );
        }
      }
    }
  }
}
