/* Written by `python -m sprit.characterise sprit_tdc_delay sprit_clkdrv_8` from ngspice runs on the netlists of signoff extract. */
library (sprit_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
  default_operating_conditions : slow_1p08V_125C;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
    cell_leakage_power : 872.529;
    leakage_power () {
      when : "!A";
      value : 394.555;
    }
    leakage_power () {
      when : "A";
      value : 1350.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00829248;
      rise_capacitance : 0.00829248;
      rise_capacitance_range (0.00829238, 0.00829336);
      fall_capacitance : 0.00829248;
      fall_capacitance_range (0.00829231, 0.00829332);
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
            "0.0173682, 0.0187055, 0.0210103, 0.0249168, 0.031569, 0.0430218, 0.0630169", \
            "0.0203238, 0.0216405, 0.0239356, 0.0278641, 0.0345843, 0.0461381, 0.0662343", \
            "0.0300828, 0.0315304, 0.0337229, 0.0375668, 0.0442303, 0.0558283, 0.0760497", \
            "0.0413492, 0.0436439, 0.0473058, 0.0528639, 0.0609466, 0.0726071, 0.0927788", \
            "0.0558854, 0.0594071, 0.0651053, 0.0737217, 0.0862241, 0.103579, 0.126858", \
            "0.0799301, 0.0858522, 0.0955626, 0.110342, 0.132365, 0.163194, 0.204442", \
            "0.101743, 0.110137, 0.123975, 0.145175, 0.177378, 0.222983, 0.285886" \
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
            "0.0178778, 0.0202958, 0.0246044, 0.0321644, 0.0454806, 0.0689543, 0.110481", \
            "0.0178943, 0.0203078, 0.0246143, 0.032174, 0.0454825, 0.0689555, 0.11048", \
            "0.0229759, 0.0248852, 0.0284491, 0.034957, 0.0471174, 0.0694297, 0.110497", \
            "0.0367884, 0.0387719, 0.0415079, 0.0466451, 0.0568781, 0.076811, 0.114496", \
            "0.0580171, 0.0610083, 0.0658455, 0.0731994, 0.0843044, 0.100752, 0.133544", \
            "0.105016, 0.110352, 0.118929, 0.131975, 0.150867, 0.177231, 0.213246", \
            "0.163968, 0.171927, 0.184648, 0.204658, 0.233403, 0.274474, 0.328639" \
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
            "0.0154544, 0.0165298, 0.0183797, 0.0215119, 0.0268525, 0.0360704, 0.0521951", \
            "0.0185266, 0.0196011, 0.0214652, 0.0246423, 0.0300561, 0.0393599, 0.0555613", \
            "0.0280979, 0.0294264, 0.0315237, 0.0346479, 0.040071, 0.0494476, 0.0657597", \
            "0.0391449, 0.041195, 0.0444787, 0.0494512, 0.0566714, 0.0667168, 0.0830219", \
            "0.0539457, 0.0570739, 0.0622333, 0.0699675, 0.0812138, 0.0967064, 0.117522", \
            "0.0801738, 0.085554, 0.0942481, 0.107869, 0.127599, 0.155282, 0.192671", \
            "0.105646, 0.113339, 0.126219, 0.145989, 0.175526, 0.21714, 0.274009" \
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
            "0.013127, 0.0149122, 0.0180722, 0.0236315, 0.0334209, 0.0506762, 0.081201", \
            "0.0131376, 0.0149236, 0.0180828, 0.0236389, 0.0334205, 0.0506767, 0.0812035", \
            "0.01852, 0.0198206, 0.0222421, 0.0268456, 0.0354969, 0.0516258, 0.0812524", \
            "0.0309856, 0.0325482, 0.035084, 0.0387697, 0.0455281, 0.0593934, 0.0862298", \
            "0.0513117, 0.0537068, 0.0575289, 0.0633677, 0.0719453, 0.0839702, 0.106019", \
            "0.097912, 0.102409, 0.10963, 0.12037, 0.13558, 0.156589, 0.18443", \
            "0.158338, 0.165368, 0.17655, 0.193377, 0.217687, 0.251039, 0.294802" \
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
            "0.00819632, 0.00826595, 0.00836122, 0.00847282, 0.00858346, 0.00867594, 0.00874238", \
            "0.00796598, 0.00803003, 0.00812571, 0.0082526, 0.00839763, 0.00853636, 0.00864867", \
            "0.00773793, 0.00777745, 0.00784243, 0.00794255, 0.00808332, 0.00825466, 0.00842847", \
            "0.00768896, 0.00770795, 0.00774148, 0.00779853, 0.00789132, 0.00802882, 0.00820475", \
            "0.00781688, 0.00781527, 0.00781618, 0.00782533, 0.00785319, 0.00791492, 0.00802527", \
            "0.00856647, 0.00852902, 0.00847383, 0.00840019, 0.00831388, 0.00822841, 0.00816659", \
            "0.0101583, 0.0100769, 0.00995194, 0.00977609, 0.00954953, 0.0092845, 0.00900493" \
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
            "-0.00109518, -0.00102995, -0.000942766, -0.000845006, -0.000752415, -0.000678489, -0.000626513", \
            "-0.00133531, -0.00126795, -0.00116997, -0.00104581, -0.000912497, -0.000792812, -0.000701288", \
            "-0.00160906, -0.00156154, -0.00148413, -0.00136844, -0.00121498, -0.00104324, -0.000884019", \
            "-0.00168464, -0.00166071, -0.00161819, -0.001546, -0.00143141, -0.00127183, -0.00108721", \
            "-0.00155402, -0.00155367, -0.00154877, -0.00153271, -0.00149165, -0.00140776, -0.00127043", \
            "-0.000744747, -0.000781152, -0.000835794, -0.000908724, -0.000994288, -0.00107613, -0.00112675", \
            "0.000945758, 0.000869473, 0.00075077, 0.000580019, 0.000354771, 8.5367e-05, -0.000200492" \
          );
        }
      }
    }
  }
  cell (sprit_clkdrv_8) {
    area : 25.4016;
    cell_leakage_power : 3396.56;
    leakage_power () {
      when : "!A";
      value : 4410.74;
    }
    leakage_power () {
      when : "A";
      value : 2382.38;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00813366;
      rise_capacitance : 0.00813365;
      rise_capacitance_range (0.00813274, 0.00813449);
      fall_capacitance : 0.00813367;
      fall_capacitance_range (0.00813301, 0.00813447);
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
            "0.0654144, 0.0665673, 0.0689516, 0.0736915, 0.0825827, 0.0997382, 0.134754", \
            "0.0687037, 0.0698559, 0.0722388, 0.0769767, 0.0858646, 0.103023, 0.138049", \
            "0.0788003, 0.079952, 0.082332, 0.087059, 0.0959181, 0.113049, 0.148085", \
            "0.0960338, 0.0971799, 0.0995443, 0.104242, 0.113047, 0.130109, 0.165159", \
            "0.130017, 0.131171, 0.133547, 0.138242, 0.147012, 0.163998, 0.199008", \
            "0.20268, 0.204259, 0.207503, 0.213708, 0.22444, 0.243013, 0.278232", \
            "0.28059, 0.282607, 0.28676, 0.294846, 0.308708, 0.331197, 0.368597" \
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
            "0.0294257, 0.0305983, 0.0331985, 0.0390037, 0.0519024, 0.0817521, 0.15046", \
            "0.0294274, 0.0306149, 0.0332111, 0.0390176, 0.0519133, 0.0817608, 0.150461", \
            "0.0294415, 0.030618, 0.0332377, 0.039059, 0.0519961, 0.0818375, 0.15049", \
            "0.029509, 0.0307015, 0.0333341, 0.0391685, 0.0521288, 0.0819102, 0.150583", \
            "0.0325139, 0.0336018, 0.035985, 0.0414311, 0.0537288, 0.0828249, 0.151021", \
            "0.0519892, 0.0530662, 0.0553979, 0.060303, 0.0707036, 0.0958665, 0.158492", \
            "0.0771943, 0.0784563, 0.0811869, 0.0867452, 0.0974841, 0.119835, 0.17578" \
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
            "0.0772088, 0.0784941, 0.0811512, 0.0864058, 0.0960338, 0.113625, 0.147084", \
            "0.0803303, 0.0816146, 0.0842697, 0.0895224, 0.0991502, 0.116748, 0.150214", \
            "0.0900481, 0.0913288, 0.0939787, 0.0992166, 0.108819, 0.126403, 0.159883", \
            "0.106777, 0.108052, 0.110688, 0.115898, 0.125453, 0.143, 0.176502", \
            "0.140203, 0.141462, 0.144074, 0.149236, 0.158749, 0.176277, 0.209827", \
            "0.214484, 0.216083, 0.219324, 0.225634, 0.236714, 0.255905, 0.290479", \
            "0.292073, 0.294039, 0.298069, 0.305938, 0.319658, 0.342161, 0.379521" \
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
            "0.0335849, 0.0347556, 0.0372819, 0.0427211, 0.0541485, 0.079093, 0.134828", \
            "0.0335964, 0.0347685, 0.0372934, 0.0427367, 0.0541598, 0.0791001, 0.134829", \
            "0.0336166, 0.0347825, 0.0373115, 0.0427807, 0.0542279, 0.0791628, 0.134848", \
            "0.033641, 0.0348241, 0.037364, 0.0428779, 0.0543886, 0.0793202, 0.135001", \
            "0.0352552, 0.0363603, 0.038815, 0.0441027, 0.0553515, 0.0799828, 0.135396", \
            "0.0540093, 0.0550505, 0.0573005, 0.0620027, 0.0717549, 0.093452, 0.144127", \
            "0.0798625, 0.0810668, 0.0835127, 0.0885046, 0.0982175, 0.117682, 0.163613" \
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
            "0.0204502, 0.0205281, 0.0206932, 0.021025, 0.021592, 0.022324, 0.022616", \
            "0.0203374, 0.0204149, 0.0205793, 0.020909, 0.0214715, 0.0222074, 0.0228334", \
            "0.0200931, 0.0201688, 0.0203286, 0.0206427, 0.0211657, 0.0218613, 0.0225081", \
            "0.0198223, 0.0198877, 0.0200233, 0.0202873, 0.0207275, 0.0213469, 0.0220108", \
            "0.0196109, 0.0196512, 0.0197392, 0.0199225, 0.0202583, 0.0207853, 0.0214423", \
            "0.0201978, 0.0201858, 0.0201803, 0.0202153, 0.0203595, 0.0206848, 0.0212123", \
            "0.0221398, 0.022052, 0.0219061, 0.0217356, 0.0216399, 0.021723, 0.0220473" \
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
            "0.0297095, 0.029781, 0.0299397, 0.0302759, 0.0308684, 0.0316303, 0.0322614", \
            "0.0295764, 0.0296473, 0.0298048, 0.030139, 0.0307306, 0.0314991, 0.0321451", \
            "0.0293176, 0.0293865, 0.0295386, 0.0298573, 0.0304165, 0.0311643, 0.0318305", \
            "0.0290834, 0.0291447, 0.029278, 0.0295539, 0.030038, 0.0307231, 0.031416", \
            "0.0289268, 0.0289627, 0.0290466, 0.029235, 0.0296017, 0.0301933, 0.0309103", \
            "0.0296797, 0.0296546, 0.0296253, 0.0296307, 0.0297598, 0.0301136, 0.0307104", \
            "0.0318214, 0.0317132, 0.0315319, 0.0312942, 0.0311279, 0.0311809, 0.0315403" \
          );
        }
      }
    }
  }
}
