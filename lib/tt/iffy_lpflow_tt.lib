/* iffy_lpflow_tt: written by python -m iffy lib --corner tt from the project's own ngspice runs. */
library ("iffy_lpflow_tt") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";

  voltage_map (KAPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);

  lu_table_template ("iffy_delay_13x15") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template ("iffy_energy_13x15") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }

  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
    area : 3.7536;
    always_on : true;
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    leakage_power () {
      when : "!A";
      value : 7.563169e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.005339276;
    }
    cell_leakage_power : 0.002707454;
    pin ("A") {
      direction : input;
      capacitance : 0.002452416;
      rise_capacitance : 0.002452854;
      fall_capacitance : 0.002451978;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      power_down_function : "!KAPWR+VGND";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.191355;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.01324489, 0.01496338, 0.01661733, 0.02033128, 0.02392806, 0.03213741, 0.04023113, 0.0590161, 0.07773048, 0.1214206, 0.1650759, 0.2671372, 0.3691824, 0.6078233, 0.846457", \
            "0.01800717, 0.01962488, 0.02122501, 0.02489784, 0.02849744, 0.03674192, 0.04487831, 0.06372941, 0.0824794, 0.1262122, 0.169887, 0.2719698, 0.3740246, 0.6126751, 0.8513131", \
            "0.02549419, 0.02803431, 0.03025432, 0.03466684, 0.03823895, 0.0464477, 0.05458412, 0.07345831, 0.09225005, 0.1360394, 0.179747, 0.2818656, 0.3839374, 0.6226056, 0.8612515", \
            "0.03138845, 0.03462528, 0.03744426, 0.04301232, 0.04767949, 0.05656227, 0.06466862, 0.08353942, 0.10231, 0.1461251, 0.1898512, 0.2919968, 0.3940833, 0.6327671, 0.8714204", \
            "0.03638348, 0.04024185, 0.04359711, 0.05020423, 0.05571803, 0.06625888, 0.07484195, 0.09367797, 0.1124529, 0.1562384, 0.1999764, 0.3021368, 0.4042359, 0.6429321, 0.8815909", \
            "0.04494752, 0.04991437, 0.05423221, 0.06271897, 0.06977388, 0.08316093, 0.09404743, 0.1145452, 0.1332927, 0.1770505, 0.2207264, 0.322909, 0.4250208, 0.6637354, 0.9024039", \
            "0.05216303, 0.05807892, 0.06323045, 0.07336164, 0.08177668, 0.09769903, 0.1105819, 0.1346598, 0.1542161, 0.1979474, 0.2416164, 0.343717, 0.4458317, 0.6845518, 0.9232279", \
            "0.06461181, 0.07213374, 0.07871549, 0.0917136, 0.1025345, 0.1229946, 0.1394892, 0.1700729, 0.19456, 0.2408167, 0.2844548, 0.386433, 0.4884711, 0.7271794, 0.9658518", \
            "0.07527735, 0.08410619, 0.09186619, 0.1072655, 0.1201372, 0.1445301, 0.1641947, 0.2005513, 0.229503, 0.2830737, 0.3273803, 0.4293436, 0.5312071, 0.7698412, 1.008502", \
            "0.0941511, 0.1051127, 0.1148095, 0.134207, 0.1505513, 0.18174, 0.206983, 0.2536509, 0.2906652, 0.3585721, 0.4126099, 0.5172276, 0.6191033, 0.8572726, 1.095874", \
            "0.1107661, 0.123435, 0.1346872, 0.157317, 0.1765005, 0.2133476, 0.2433296, 0.298921, 0.3430172, 0.4236448, 0.4874216, 0.6051442, 0.707056, 0.9452041, 1.183368", \
            "0.14099, 0.1564327, 0.1702192, 0.198132, 0.2219804, 0.2682303, 0.3062273, 0.3772419, 0.4338093, 0.5371903, 0.6185755, 0.7673534, 0.8856445, 1.125175, 1.363261", \
            "0.1683129, 0.1859615, 0.2017747, 0.2339277, 0.261531, 0.3153916, 0.3599468, 0.4438219, 0.5110103, 0.6341334, 0.7310102, 0.9073761, 1.046682, 1.305344, 1.543295" \
          );
        }
        rise_transition ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.007536047, 0.009623774, 0.01170964, 0.01658607, 0.02145327, 0.03283844, 0.04421729, 0.07082276, 0.09742476, 0.1596376, 0.2218482, 0.3673401, 0.5128312, 0.8530958, 1.19336", \
            "0.008457318, 0.0101111, 0.01191149, 0.01658376, 0.02145621, 0.03284889, 0.04422388, 0.07082515, 0.09742883, 0.1596388, 0.2218498, 0.3673411, 0.512832, 0.8530961, 1.19336", \
            "0.01312713, 0.01476074, 0.01590548, 0.01926981, 0.02316107, 0.03328672, 0.04422762, 0.07085111, 0.09743691, 0.1596463, 0.2218556, 0.3673437, 0.5128338, 0.8530977, 1.193362", \
            "0.01655546, 0.01860787, 0.02046774, 0.0240987, 0.02718646, 0.03590415, 0.04573373, 0.07087366, 0.097465, 0.1596646, 0.2218698, 0.367353, 0.5128404, 0.8530996, 1.193364", \
            "0.01985965, 0.02217219, 0.0242417, 0.02850383, 0.03226607, 0.03976759, 0.04863824, 0.07208775, 0.09754342, 0.159689, 0.2218738, 0.3673624, 0.5128467, 0.8531038, 1.193366", \
            "0.02604543, 0.02890567, 0.03142201, 0.03649203, 0.04086073, 0.04965515, 0.05706549, 0.07743938, 0.10056, 0.159726, 0.2219298, 0.3673934, 0.5128594, 0.8531194, 1.19337", \
            "0.03156757, 0.03497185, 0.03793551, 0.04381489, 0.04880559, 0.05865062, 0.06709473, 0.08520734, 0.1062372, 0.161783, 0.221967, 0.3674129, 0.5128745, 0.8531342, 1.193391", \
            "0.04142681, 0.04585987, 0.04969565, 0.05720076, 0.06344041, 0.07542215, 0.08542018, 0.1051109, 0.1228042, 0.1716547, 0.2268161, 0.3675347, 0.5129186, 0.8531524, 1.193406", \
            "0.05003996, 0.05536758, 0.05999092, 0.06901696, 0.07645995, 0.09053682, 0.1020577, 0.1242613, 0.1430934, 0.1865782, 0.2372324, 0.3699247, 0.5130997, 0.8532632, 1.193445", \
            "0.06548648, 0.07229997, 0.07827506, 0.09003107, 0.09973366, 0.1178787, 0.1324234, 0.1596387, 0.181996, 0.2257493, 0.268675, 0.3870749, 0.5193906, 0.853499, 1.193586", \
            "0.07927422, 0.08725515, 0.09431824, 0.1083532, 0.120025, 0.1418877, 0.1592964, 0.1913604, 0.2171702, 0.2665628, 0.308436, 0.4146574, 0.5372139, 0.85546, 1.193731", \
            "0.104824, 0.1146172, 0.1234007, 0.1411299, 0.1561067, 0.1845164, 0.2072288, 0.2486077, 0.2811977, 0.3416158, 0.391163, 0.4897678, 0.5953771, 0.8826277, 1.200251", \
            "0.1284375, 0.1395794, 0.1496726, 0.170275, 0.1878826, 0.2217018, 0.2490038, 0.2988631, 0.3378414, 0.4088662, 0.4658733, 0.5751933, 0.6715494, 0.9319694, 1.228692" \
          );
        }
        cell_fall ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.01519857, 0.01732757, 0.01937879, 0.02395663, 0.02833841, 0.03821072, 0.0478495, 0.07008736, 0.09217699, 0.1436776, 0.1951065, 0.3153114, 0.4354844, 0.7165052, 0.9975121", \
            "0.01843586, 0.02048299, 0.02249482, 0.02707239, 0.03150578, 0.04152059, 0.05127827, 0.07368254, 0.09586048, 0.1474607, 0.1989356, 0.3191885, 0.4393826, 0.7204249, 1.001441", \
            "0.02393135, 0.0267574, 0.0292865, 0.03441591, 0.03880501, 0.0488209, 0.05864296, 0.08119649, 0.103489, 0.1552416, 0.2067937, 0.3271317, 0.4473648, 0.7284477, 1.009482", \
            "0.02770232, 0.03120083, 0.0343291, 0.04067585, 0.04611268, 0.05671117, 0.06649673, 0.08908383, 0.1114059, 0.1632542, 0.2148637, 0.3352723, 0.4555396, 0.7366594, 1.01771", \
            "0.03054703, 0.03462645, 0.03826921, 0.04565288, 0.05197671, 0.06432029, 0.07456876, 0.09710827, 0.1194499, 0.1713158, 0.2229653, 0.3434283, 0.4637234, 0.7448756, 1.025941", \
            "0.03467651, 0.0397758, 0.04432272, 0.05352133, 0.06138862, 0.07673142, 0.08947906, 0.1138414, 0.1361255, 0.1879839, 0.2396278, 0.3601582, 0.4804966, 0.7617011, 1.042792", \
            "0.03742099, 0.04339072, 0.04871175, 0.0594691, 0.06866098, 0.08656411, 0.1014282, 0.129768, 0.1530443, 0.2048202, 0.2564464, 0.3769461, 0.4973086, 0.7785465, 1.059656", \
            "0.04063201, 0.04809068, 0.05474217, 0.06819346, 0.07968434, 0.1020468, 0.1205862, 0.1558771, 0.1847062, 0.2396289, 0.2911423, 0.4115067, 0.5318135, 0.8130701, 1.094198", \
            "0.0419707, 0.05066466, 0.05842396, 0.07413238, 0.08756453, 0.1137164, 0.1353899, 0.1766099, 0.2102386, 0.2736209, 0.3261381, 0.4463457, 0.5664943, 0.8476745, 1.128796", \
            "0.04161472, 0.05236643, 0.06197552, 0.08147319, 0.0981885, 0.1308098, 0.157884, 0.2093709, 0.2513313, 0.3302461, 0.3942211, 0.5180762, 0.6380293, 0.9186976, 1.199727", \
            "0.03892065, 0.05134317, 0.06245769, 0.08504937, 0.1044606, 0.1424442, 0.1740417, 0.2342101, 0.2832607, 0.375418, 0.4500119, 0.5899226, 0.7099443, 0.9903075, 1.270897", \
            "0.02958474, 0.04474826, 0.05833976, 0.08603571, 0.1099083, 0.1568204, 0.196019, 0.2709527, 0.3321771, 0.4472541, 0.5402853, 0.714345, 0.8550276, 1.137467, 1.417593", \
            "0.01732886, 0.03469202, 0.05028186, 0.08211094, 0.1096039, 0.1637815, 0.2092001, 0.2963387, 0.3677488, 0.5021904, 0.6109044, 0.8140812, 0.9780168, 1.285509, 1.564941" \
          );
        }
        fall_transition ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.00758075, 0.009841817, 0.01210565, 0.01740344, 0.02269571, 0.03507593, 0.04745979, 0.0764222, 0.1053855, 0.173125, 0.2408647, 0.3992903, 0.5577161, 0.9282328, 1.298749", \
            "0.008046955, 0.01003257, 0.01213037, 0.01740232, 0.02270106, 0.0350912, 0.0474659, 0.07642893, 0.1053909, 0.1731278, 0.2408664, 0.3992914, 0.5577171, 0.9282331, 1.29875", \
            "0.01199538, 0.01396343, 0.01561332, 0.01956835, 0.0239889, 0.03532367, 0.0474836, 0.07644508, 0.1054099, 0.1731367, 0.2408742, 0.3992946, 0.5577201, 0.9282354, 1.298751", \
            "0.01546125, 0.01784587, 0.01997113, 0.02430639, 0.02801216, 0.03781005, 0.04872152, 0.07646393, 0.1054353, 0.1731593, 0.2408915, 0.3993067, 0.5577277, 0.9282395, 1.298753", \
            "0.01859723, 0.02135573, 0.02379791, 0.02874045, 0.03301259, 0.04185798, 0.05171922, 0.0775516, 0.1054844, 0.1731693, 0.2409142, 0.3993199, 0.5577367, 0.9282455, 1.298757", \
            "0.02429658, 0.02774281, 0.03076531, 0.03681638, 0.04198352, 0.05217561, 0.06086356, 0.08329289, 0.1085934, 0.1732598, 0.2409777, 0.399356, 0.5577506, 0.9282582, 1.29877", \
            "0.02933008, 0.03339263, 0.03693857, 0.04398401, 0.0499507, 0.06160994, 0.07143953, 0.09192555, 0.1148956, 0.1754132, 0.2410592, 0.3993986, 0.5578, 0.9282882, 1.298786", \
            "0.03835865, 0.04350737, 0.04798907, 0.0568389, 0.06426515, 0.07859204, 0.09050814, 0.1136157, 0.1335816, 0.1867298, 0.2465925, 0.3995047, 0.5579268, 0.9283381, 1.298826", \
            "0.04635033, 0.05240406, 0.05768173, 0.06810139, 0.07681752, 0.0935269, 0.107308, 0.1337398, 0.1557979, 0.2037535, 0.2585611, 0.4025627, 0.5579503, 0.9284477, 1.298911", \
            "0.06092709, 0.06846339, 0.07507056, 0.08817628, 0.09915791, 0.120138, 0.137297, 0.1697965, 0.1964992, 0.2480233, 0.2948568, 0.4227614, 0.5660092, 0.9286792, 1.29901", \
            "0.07412015, 0.08283268, 0.09050887, 0.1058165, 0.1187006, 0.1433609, 0.1634898, 0.2013861, 0.2322556, 0.2910931, 0.3400832, 0.4547742, 0.5871403, 0.931475, 1.299402", \
            "0.09878165, 0.1093689, 0.1187684, 0.1376758, 0.1537251, 0.1846619, 0.2099959, 0.2575386, 0.2959365, 0.3681361, 0.4272982, 0.5414967, 0.6550347, 0.9647763, 1.308047", \
            "0.1216804, 0.1337079, 0.1444557, 0.1662216, 0.1848184, 0.2209031, 0.2506095, 0.3064706, 0.3514938, 0.4355825, 0.5038253, 0.6338743, 0.7430512, 1.023044, 1.342859" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("iffy_energy_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.006611958, 0.006711131, 0.006784868, 0.006896287, 0.006963977, 0.007047057, 0.007088109, 0.007132873, 0.007153215, 0.007174303, 0.007183548, 0.007192926, 0.007196974, 0.007201036, 0.007202772", \
            "0.006496664, 0.00657008, 0.006631497, 0.006740347, 0.006815831, 0.006921844, 0.006984967, 0.007060575, 0.007098195, 0.007137262, 0.007155286, 0.007173918, 0.007182071, 0.007190331, 0.007193891", \
            "0.006428705, 0.006473767, 0.006514383, 0.006595355, 0.006660882, 0.006772155, 0.006845171, 0.006941915, 0.007000291, 0.007068759, 0.007101615, 0.007136869, 0.007152718, 0.007169047, 0.007176174", \
            "0.006417082, 0.006447152, 0.006475638, 0.006535847, 0.006587552, 0.006684866, 0.006756785, 0.006864034, 0.006919849, 0.007006793, 0.007051173, 0.007100566, 0.007123376, 0.007147271, 0.007157828", \
            "0.00642473, 0.006445063, 0.00646534, 0.006510597, 0.006551939, 0.006633417, 0.006698808, 0.006805422, 0.006869917, 0.006952072, 0.007004988, 0.007066002, 0.007094925, 0.007125729, 0.007139502", \
            "0.006465053, 0.00647213, 0.00648101, 0.006504822, 0.006529828, 0.006585908, 0.006634959, 0.006727605, 0.006793636, 0.006879881, 0.006922475, 0.007000742, 0.007039823, 0.007082857, 0.007102575", \
            "0.006522036, 0.006519629, 0.006520221, 0.006528508, 0.006541201, 0.006576562, 0.006612531, 0.006685859, 0.006745235, 0.006835386, 0.006878457, 0.006942398, 0.006991778, 0.007041842, 0.007066695", \
            "0.006665715, 0.006647992, 0.006635763, 0.00661935, 0.006612528, 0.00661379, 0.006625745, 0.006665048, 0.006702971, 0.006778773, 0.006828042, 0.006865115, 0.006896888, 0.006963849, 0.006996912", \
            "0.006831587, 0.006800587, 0.00677734, 0.006740566, 0.006717766, 0.00669088, 0.006682172, 0.006689471, 0.006709381, 0.006758918, 0.006801175, 0.006848963, 0.006839857, 0.00689347, 0.006931989", \
            "0.007212141, 0.007156219, 0.007112693, 0.00703896, 0.006987801, 0.006911455, 0.006866419, 0.006814003, 0.006795276, 0.006793343, 0.006805042, 0.006838817, 0.006846024, 0.006770909, 0.006813487", \
            "0.007627507, 0.007548862, 0.007486526, 0.00737857, 0.007301479, 0.007180741, 0.007103318, 0.006997163, 0.006940996, 0.006886431, 0.006868485, 0.006863434, 0.006864629, 0.006811064, 0.006712576", \
            "0.008540169, 0.008420613, 0.008323431, 0.008150511, 0.008023659, 0.007818576, 0.007680145, 0.007473555, 0.007346719, 0.00718147, 0.007098939, 0.007005315, 0.006962286, 0.006897949, 0.006804438", \
            "0.009503158, 0.009349041, 0.009221333, 0.008989412, 0.00881597, 0.008530728, 0.008334751, 0.008034281, 0.007841268, 0.007570699, 0.007417335, 0.007235318, 0.007130461, 0.007013984, 0.006919521" \
          );
        }
        fall_power ("iffy_energy_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "-0.003131638, -0.003000669, -0.002894707, -0.002719059, -0.002606255, -0.00246127, -0.002388784, -0.002310564, -0.002275698, -0.002252058, -0.002224875, -0.002209489, -0.002230441, -0.002210556, -0.002454746", \
            "-0.003420071, -0.003307438, -0.00320843, -0.00302262, -0.002886355, -0.002684162, -0.002568638, -0.002431592, -0.002366092, -0.002299767, -0.002265766, -0.002234235, -0.002227774, -0.002210608, -0.002200801", \
            "-0.003633059, -0.003556083, -0.003483809, -0.003333068, -0.003206467, -0.002985573, -0.002836843, -0.002633622, -0.002525112, -0.002401176, -0.002344525, -0.0022822, -0.00225496, -0.002227295, -0.002215295", \
            "-0.003706604, -0.003651037, -0.003597394, -0.003480283, -0.003375326, -0.00317401, -0.003023271, -0.002794689, -0.002660349, -0.002497264, -0.002416343, -0.00232881, -0.002290334, -0.002249149, -0.002230138", \
            "-0.003732449, -0.003690616, -0.003649408, -0.003556813, -0.003470538, -0.003295033, -0.003153525, -0.002920755, -0.00277359, -0.002581876, -0.002483427, -0.002373676, -0.00232213, -0.00226857, -0.002265857", \
            "-0.003730515, -0.003706302, -0.003681146, -0.003621302, -0.003562202, -0.003432303, -0.003316957, -0.003102817, -0.002949669, -0.00272862, -0.002603897, -0.002456705, -0.002385857, -0.002309155, -0.002274392", \
            "-0.003697198, -0.003684639, -0.003669907, -0.00363159, -0.003590717, -0.003494504, -0.003403023, -0.003218076, -0.00307304, -0.00284428, -0.002705314, -0.002530998, -0.002443582, -0.002347272, -0.002302463", \
            "-0.003586877, -0.003591595, -0.003592159, -0.003584121, -0.003568787, -0.003520636, -0.003466152, -0.003338118, -0.003222161, -0.003010281, -0.002863546, -0.002658271, -0.002546792, -0.002417547, -0.002356033", \
            "-0.003445125, -0.00346398, -0.003476599, -0.003491848, -0.003495563, -0.003482668, -0.003455648, -0.003374269, -0.003288563, -0.003109844, -0.002971089, -0.002757939, -0.002633931, -0.002480339, -0.002404854", \
            "-0.003098351, -0.003143078, -0.003177375, -0.003233263, -0.003269418, -0.003313866, -0.00333077, -0.003324836, -0.003292146, -0.003188528, -0.003084798, -0.002892142, -0.002761689, -0.002583138, -0.002488766", \
            "-0.002703831, -0.002772087, -0.002826233, -0.002919154, -0.002983782, -0.003078692, -0.003133004, -0.003189808, -0.003202038, -0.003168147, -0.003106053, -0.002956903, -0.002837903, -0.002656044, -0.002548444", \
            "-0.001814899, -0.001924396, -0.002014301, -0.002176001, -0.00229483, -0.002484311, -0.002607879, -0.002778855, -0.002871669, -0.002965166, -0.002986182, -0.00294659, -0.002877344, -0.00273122, -0.002628001", \
            "-0.0008613217, -0.001005544, -0.001126599, -0.001349279, -0.001517623, -0.001795224, -0.001983218, -0.002260968, -0.00242786, -0.002638845, -0.002738078, -0.002811902, -0.002806345, -0.002727307, -0.002647284" \
          );
        }
      }
    }
  }
}
