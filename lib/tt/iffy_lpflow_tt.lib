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
      value : 0.003312364;
    }
    leakage_power () {
      when : "A";
      value : 0.01181271;
    }
    cell_leakage_power : 0.007562538;
    pin ("A") {
      direction : input;
      capacitance : 0.002452419;
      rise_capacitance : 0.002452845;
      fall_capacitance : 0.002451993;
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
            "0.01324558, 0.01496433, 0.01661966, 0.02033606, 0.02393231, 0.03214265, 0.04023682, 0.05902198, 0.07773648, 0.1214269, 0.1650822, 0.2671436, 0.3691889, 0.6078298, 0.8464635", \
            "0.01800658, 0.01962452, 0.02122557, 0.02490037, 0.02850059, 0.03675213, 0.04488972, 0.06374072, 0.08249174, 0.1262247, 0.1699, 0.2719829, 0.3740377, 0.6126884, 0.8513264", \
            "0.02549421, 0.02803445, 0.03025457, 0.03466711, 0.03824044, 0.04644964, 0.05459297, 0.07348123, 0.09227348, 0.1360654, 0.1797726, 0.2818917, 0.3839639, 0.6226327, 0.8612788", \
            "0.03138865, 0.03462558, 0.03744459, 0.04301253, 0.04768058, 0.05656268, 0.06467255, 0.08355278, 0.1023383, 0.146161, 0.1898881, 0.2920371, 0.3941231, 0.632808, 0.8714615", \
            "0.03638353, 0.04024194, 0.0435973, 0.05020464, 0.05571888, 0.0662597, 0.07484313, 0.09368567, 0.1124719, 0.1562823, 0.2000236, 0.3021901, 0.4042879, 0.6429862, 0.8816461", \
            "0.04494762, 0.04991442, 0.05423249, 0.0627195, 0.06977464, 0.08316274, 0.09404994, 0.1145488, 0.1332994, 0.1770861, 0.220799, 0.3229845, 0.4250994, 0.6638176, 0.9024878", \
            "0.05216311, 0.05807913, 0.06323065, 0.07336203, 0.08177741, 0.09770024, 0.1105843, 0.1346639, 0.1542221, 0.1979687, 0.2416693, 0.3438153, 0.445932, 0.6846598, 0.9233346", \
            "0.0646118, 0.07213388, 0.07871566, 0.09171393, 0.1025354, 0.1229961, 0.1394901, 0.1700778, 0.1945638, 0.2408232, 0.2844798, 0.3865386, 0.4886103, 0.7273277, 0.9660128", \
            "0.07527742, 0.08410627, 0.09186626, 0.1072658, 0.1201377, 0.1445311, 0.1641952, 0.2005552, 0.2295089, 0.283085, 0.3274018, 0.4294088, 0.5313819, 0.7700383, 1.00871", \
            "0.09415113, 0.1051128, 0.1148095, 0.134207, 0.1505515, 0.181741, 0.2069846, 0.2536542, 0.2906697, 0.3585819, 0.4126244, 0.5172574, 0.6191785, 0.857548, 1.096168", \
            "0.1107662, 0.1234351, 0.1346872, 0.1573171, 0.1765008, 0.2133479, 0.2433305, 0.2989234, 0.3430179, 0.4236517, 0.4874378, 0.6051607, 0.7070975, 0.9453662, 1.183725", \
            "0.14099, 0.1564327, 0.1702193, 0.1981321, 0.2219805, 0.2682306, 0.3062275, 0.3772438, 0.4338118, 0.5371954, 0.6185885, 0.7673623, 0.8856712, 1.125256, 1.363461", \
            "0.1683129, 0.1859615, 0.2017747, 0.2339278, 0.261531, 0.315392, 0.3599475, 0.4438232, 0.5110129, 0.6341359, 0.7310176, 0.9073981, 1.0467, 1.305364, 1.543434" \
          );
        }
        rise_transition ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.007535794, 0.009621249, 0.01170731, 0.01658352, 0.02145264, 0.03283614, 0.04421574, 0.07082187, 0.09742471, 0.1596372, 0.2218479, 0.36734, 0.5128312, 0.8530958, 1.19336", \
            "0.008455006, 0.01011172, 0.01191141, 0.01658116, 0.0214557, 0.03284153, 0.04421928, 0.07082492, 0.09742637, 0.1596386, 0.2218483, 0.3673404, 0.5128315, 0.853096, 1.19336", \
            "0.01312445, 0.0147579, 0.01590302, 0.01926995, 0.02315673, 0.03327483, 0.04422631, 0.07083539, 0.09743267, 0.1596439, 0.2218528, 0.3673419, 0.5128332, 0.8530971, 1.193361", \
            "0.01655324, 0.01860579, 0.02046472, 0.02409175, 0.02718121, 0.03588759, 0.04572304, 0.07085876, 0.09744566, 0.1596532, 0.221858, 0.3673471, 0.5128349, 0.8530976, 1.193361", \
            "0.01985826, 0.02217001, 0.02424053, 0.02850016, 0.03225898, 0.03975525, 0.04862112, 0.07207393, 0.09751937, 0.159667, 0.2218669, 0.3673523, 0.5128371, 0.8531012, 1.193364", \
            "0.02604478, 0.02890543, 0.03142106, 0.03648753, 0.04085623, 0.0496428, 0.05704003, 0.07740517, 0.100515, 0.1597245, 0.2218906, 0.3673618, 0.5128427, 0.8531074, 1.19337", \
            "0.03156665, 0.03497084, 0.03793359, 0.04381218, 0.04880116, 0.05863683, 0.06707804, 0.08517774, 0.1061904, 0.1617416, 0.221945, 0.3673714, 0.5128687, 0.8531161, 1.193374", \
            "0.04142642, 0.04585916, 0.04969473, 0.05719881, 0.06343692, 0.07541529, 0.08540529, 0.1050751, 0.1227563, 0.1716327, 0.2267862, 0.3674003, 0.5129226, 0.8531425, 1.193384", \
            "0.05003976, 0.05536714, 0.05999021, 0.06901598, 0.07645851, 0.09053024, 0.1020492, 0.1242253, 0.1430487, 0.1864914, 0.2371329, 0.3699019, 0.5129285, 0.8531905, 1.193413", \
            "0.06548625, 0.0722995, 0.07827439, 0.09003041, 0.09973167, 0.1178744, 0.1324153, 0.1596198, 0.1819696, 0.2256738, 0.2686111, 0.3869782, 0.5192305, 0.8533306, 1.193517", \
            "0.07927404, 0.08725487, 0.09431785, 0.1083524, 0.1200236, 0.1418847, 0.1592925, 0.1913456, 0.2171444, 0.266495, 0.3083237, 0.4145037, 0.5370559, 0.8552395, 1.193638", \
            "0.1048238, 0.114617, 0.1234003, 0.1411291, 0.1561057, 0.1845143, 0.2072248, 0.2485996, 0.2811759, 0.3415764, 0.3910954, 0.4896364, 0.5951485, 0.8823997, 1.199913", \
            "0.1284374, 0.1395793, 0.1496725, 0.1702744, 0.1878823, 0.2217, 0.2490003, 0.2988568, 0.3378279, 0.4088403, 0.46581, 0.575097, 0.671293, 0.9316514, 1.228364" \
          );
        }
        cell_fall ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.01519871, 0.01732796, 0.01937949, 0.02395829, 0.02834065, 0.03821365, 0.04785288, 0.07009131, 0.09218122, 0.1436821, 0.1951112, 0.3153162, 0.4354893, 0.7165101, 0.9975172", \
            "0.01843602, 0.02048334, 0.02249543, 0.0270735, 0.0315075, 0.04152716, 0.05128502, 0.07369026, 0.09586895, 0.1474699, 0.198945, 0.3191983, 0.4393926, 0.720435, 1.001451", \
            "0.02393146, 0.02675753, 0.02928691, 0.03441644, 0.03880583, 0.04882332, 0.05864869, 0.08121093, 0.1035063, 0.1552598, 0.2068124, 0.3271515, 0.447385, 0.7284683, 1.009502", \
            "0.02770242, 0.031201, 0.03432932, 0.04067641, 0.04611391, 0.05671242, 0.06650056, 0.08909462, 0.1114311, 0.1632799, 0.2148923, 0.3353022, 0.45557, 0.7366904, 1.017741", \
            "0.03054705, 0.03462649, 0.03826941, 0.045653, 0.05197787, 0.06432285, 0.07457031, 0.09711445, 0.1194666, 0.1713503, 0.2230009, 0.3434675, 0.4637647, 0.7449175, 1.025983", \
            "0.03467658, 0.03977593, 0.04432279, 0.05352173, 0.06138927, 0.07673219, 0.08948157, 0.1138444, 0.1361335, 0.1880143, 0.2396806, 0.3602163, 0.4805565, 0.7617634, 1.042855", \
            "0.03742094, 0.04339078, 0.04871194, 0.05946948, 0.06866099, 0.0865653, 0.1014309, 0.1297734, 0.1530488, 0.2048394, 0.256491, 0.377021, 0.4973871, 0.7786284, 1.05974", \
            "0.04063207, 0.04809076, 0.05474223, 0.06819372, 0.07968481, 0.1020478, 0.1205873, 0.155879, 0.1847157, 0.239639, 0.2911693, 0.411592, 0.5319271, 0.8131921, 1.094322", \
            "0.04197068, 0.05066479, 0.05842399, 0.07413275, 0.08756505, 0.1137164, 0.1353914, 0.176611, 0.2102444, 0.2736345, 0.3261553, 0.4464025, 0.566628, 0.847832, 1.128957", \
            "0.04161481, 0.05236645, 0.06197562, 0.08147327, 0.09818854, 0.1308102, 0.1578852, 0.2093733, 0.2513359, 0.3302596, 0.3942375, 0.5181056, 0.6381005, 0.9189229, 1.199978", \
            "0.03892067, 0.05134317, 0.06245771, 0.08504947, 0.1044609, 0.1424447, 0.174043, 0.2342118, 0.2832621, 0.3754269, 0.4500323, 0.5899569, 0.7099955, 0.9904685, 1.271194", \
            "0.02958474, 0.04474826, 0.05833978, 0.08603584, 0.1099084, 0.1568206, 0.1960195, 0.2709529, 0.3321785, 0.44726, 0.5403015, 0.7143592, 0.8550491, 1.137563, 1.417803", \
            "0.01732887, 0.03469203, 0.05028188, 0.08211098, 0.109604, 0.1637816, 0.2092008, 0.2963398, 0.3677492, 0.5021926, 0.6109134, 0.8141056, 0.9780407, 1.285565, 1.565075" \
          );
        }
        fall_transition ("iffy_delay_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.007579283, 0.009841477, 0.01210476, 0.0173994, 0.02269237, 0.03507474, 0.04745821, 0.07642117, 0.105385, 0.1731246, 0.2408643, 0.3992901, 0.557716, 0.9282327, 1.298749", \
            "0.008045899, 0.01003004, 0.01212732, 0.01739789, 0.02269601, 0.0350824, 0.0474645, 0.07642396, 0.1053872, 0.1731259, 0.2408651, 0.3992909, 0.5577165, 0.928233, 1.29875", \
            "0.01199417, 0.01396201, 0.01560909, 0.01956273, 0.02398205, 0.03531217, 0.04746768, 0.07644122, 0.1053976, 0.1731333, 0.2408689, 0.399294, 0.5577178, 0.9282342, 1.298751", \
            "0.01545967, 0.01784379, 0.0199684, 0.02430052, 0.0280038, 0.03779492, 0.04871406, 0.0764441, 0.105409, 0.173142, 0.2408759, 0.3992976, 0.5577223, 0.9282364, 1.298752", \
            "0.0185962, 0.02135383, 0.02379511, 0.02873573, 0.03300462, 0.04185367, 0.05170558, 0.07752896, 0.1054506, 0.173164, 0.240886, 0.3993067, 0.5577248, 0.9282399, 1.298754", \
            "0.02429587, 0.02774188, 0.03076437, 0.03681409, 0.04197756, 0.05216739, 0.06084969, 0.08326653, 0.1085559, 0.1732151, 0.240928, 0.3993199, 0.5577402, 0.9282444, 1.29876", \
            "0.02932954, 0.03339201, 0.03693743, 0.04398209, 0.04994829, 0.06160269, 0.07142894, 0.09189363, 0.1148655, 0.1753818, 0.24097, 0.3993602, 0.5577679, 0.9282593, 1.298769", \
            "0.03835836, 0.04350685, 0.0479882, 0.05683797, 0.06426207, 0.07858784, 0.09049818, 0.1135935, 0.1335484, 0.1866573, 0.2465397, 0.399398, 0.5578205, 0.9283005, 1.2988", \
            "0.0463502, 0.0524036, 0.05768132, 0.06810021, 0.07681574, 0.093524, 0.1072995, 0.1337212, 0.1557696, 0.2036872, 0.2585106, 0.4024144, 0.5578658, 0.9283607, 1.29884", \
            "0.0609269, 0.06846312, 0.07507022, 0.08817555, 0.09915706, 0.1201362, 0.1372909, 0.169783, 0.1964809, 0.2479444, 0.2947737, 0.4226107, 0.5657349, 0.9285093, 1.298934", \
            "0.07411991, 0.08283251, 0.09050851, 0.1058159, 0.1186996, 0.1433584, 0.1634864, 0.2013747, 0.2322326, 0.2910525, 0.3400056, 0.454682, 0.5869255, 0.9311819, 1.299064", \
            "0.09878147, 0.1093687, 0.1187682, 0.1376754, 0.1537245, 0.1846598, 0.2099941, 0.2575321, 0.2959248, 0.3681157, 0.4272288, 0.5413576, 0.6548593, 0.9644, 1.307597", \
            "0.1216803, 0.1337077, 0.1444555, 0.1662212, 0.1848177, 0.2209019, 0.2506081, 0.3064662, 0.3514864, 0.4355575, 0.5037699, 0.6337259, 0.742855, 1.022673, 1.342546" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("iffy_energy_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "0.006612963, 0.006712577, 0.006786788, 0.006899311, 0.006967039, 0.007050184, 0.007093691, 0.007136089, 0.007156458, 0.007177577, 0.007186837, 0.007196235, 0.007200295, 0.007204382, 0.007206139", \
            "0.006497169, 0.006570785, 0.006632418, 0.006741867, 0.00681809, 0.006926284, 0.006989486, 0.007065211, 0.007102104, 0.007142041, 0.007160103, 0.00717878, 0.007186957, 0.007195253, 0.007198837", \
            "0.006428933, 0.006474058, 0.006514798, 0.00659606, 0.006661912, 0.006773016, 0.006848937, 0.006950012, 0.007008517, 0.007077155, 0.007110099, 0.007145454, 0.007161353, 0.007177745, 0.00718491", \
            "0.006417225, 0.006447332, 0.006475854, 0.006536148, 0.006588213, 0.006686191, 0.006757723, 0.006869422, 0.006931773, 0.007019174, 0.007063696, 0.007113257, 0.007138308, 0.007160141, 0.007170752", \
            "0.006424836, 0.006445195, 0.00646549, 0.006510786, 0.00655219, 0.006634394, 0.006700476, 0.006809851, 0.006878525, 0.006968504, 0.007021618, 0.007082875, 0.007111918, 0.007142859, 0.007156705", \
            "0.006465123, 0.006472143, 0.00648111, 0.006504936, 0.006529937, 0.006586139, 0.006635928, 0.006730296, 0.006798952, 0.006895328, 0.006947521, 0.007026195, 0.007065487, 0.007108763, 0.0071286", \
            "0.006522089, 0.006519695, 0.006520411, 0.006528595, 0.006541287, 0.006576609, 0.006612696, 0.006687762, 0.006749052, 0.006846514, 0.006900904, 0.006976387, 0.00702321, 0.007076516, 0.007101549", \
            "0.006665751, 0.006647979, 0.006635813, 0.006619506, 0.006612472, 0.006613831, 0.006625713, 0.006665282, 0.006705387, 0.00678576, 0.006841969, 0.006905176, 0.006948708, 0.007016349, 0.00704975", \
            "0.006831616, 0.006800575, 0.006777379, 0.006740611, 0.006717916, 0.006690916, 0.00668218, 0.006689295, 0.006709783, 0.006763602, 0.006812071, 0.006878719, 0.006899844, 0.006963627, 0.007002681", \
            "0.007212164, 0.007156246, 0.007112723, 0.007038992, 0.006987772, 0.006911561, 0.00686643, 0.006813938, 0.006794966, 0.006794514, 0.006811099, 0.006857024, 0.006883936, 0.006876743, 0.006920309", \
            "0.007627545, 0.007548885, 0.007486551, 0.007378583, 0.007301506, 0.007180884, 0.007103328, 0.006997132, 0.006940864, 0.00688585, 0.006870701, 0.00687656, 0.006891593, 0.00689161, 0.006855083", \
            "0.00854019, 0.008420656, 0.008323437, 0.008150537, 0.008023684, 0.007818596, 0.007680156, 0.007473536, 0.007346659, 0.007181161, 0.007097963, 0.007011638, 0.006979038, 0.006947797, 0.006906997", \
            "0.00950316, 0.009349049, 0.009221378, 0.008989438, 0.008815996, 0.00853075, 0.008334774, 0.008034271, 0.007841416, 0.007570534, 0.007416821, 0.007234669, 0.007143959, 0.007049301, 0.006992562" \
          );
        }
        fall_power ("iffy_energy_13x15") {
          index_1 ("0.01, 0.02045833, 0.04185433, 0.06374064, 0.08562696, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.116599, 1.5");
          index_2 ("0.0005, 0.0008346843, 0.001169369, 0.001952107, 0.002734846, 0.004565465, 0.006396085, 0.01067742, 0.01495876, 0.02497168, 0.03498461, 0.0584022, 0.0818198, 0.1365874, 0.191355");
          values ( \
            "-0.003131153, -0.002999753, -0.002893954, -0.002718021, -0.002605345, -0.002460732, -0.002388252, -0.002310011, -0.002275124, -0.002239594, -0.00222425, -0.002208834, -0.002202221, -0.002195587, -0.002192694", \
            "-0.003419832, -0.003307091, -0.003207998, -0.003022073, -0.002885674, -0.002683513, -0.002567931, -0.002431201, -0.00236582, -0.002296361, -0.002265504, -0.002233993, -0.002220295, -0.002206457, -0.00220046", \
            "-0.003632943, -0.003555913, -0.003483565, -0.00333273, -0.003206084, -0.002984044, -0.002836554, -0.002633712, -0.00252527, -0.002401429, -0.002343421, -0.002282272, -0.002255154, -0.002227443, -0.002215403", \
            "-0.003706524, -0.00365092, -0.003597244, -0.003480066, -0.003375041, -0.003173703, -0.003021711, -0.002794693, -0.002660684, -0.002497207, -0.002416741, -0.002329227, -0.002289544, -0.002248447, -0.002230426", \
            "-0.003732385, -0.003690523, -0.003649289, -0.003556654, -0.003470347, -0.003294782, -0.003153296, -0.00292069, -0.002773475, -0.002582382, -0.002483995, -0.002373731, -0.002322631, -0.002269004, -0.002245267", \
            "-0.003730321, -0.003706054, -0.003680955, -0.003621107, -0.003562002, -0.003432086, -0.003316777, -0.003102721, -0.002949714, -0.00272889, -0.002604622, -0.00245742, -0.002386205, -0.002309439, -0.002274805", \
            "-0.003697075, -0.003684516, -0.003669871, -0.003631458, -0.00359058, -0.003494354, -0.003402873, -0.003217956, -0.003073016, -0.002844589, -0.002706522, -0.002531883, -0.002444394, -0.002347573, -0.002303055", \
            "-0.003586826, -0.003591496, -0.003592094, -0.00358405, -0.003568711, -0.003520545, -0.00346606, -0.003338093, -0.00322221, -0.003010488, -0.002864341, -0.002658769, -0.00254796, -0.002418493, -0.002356645", \
            "-0.003445096, -0.003463945, -0.003476558, -0.003491799, -0.003495507, -0.00348261, -0.003455589, -0.003374258, -0.003288544, -0.003110016, -0.002971693, -0.002758817, -0.002633283, -0.002480386, -0.002404696", \
            "-0.003098329, -0.003143043, -0.003177336, -0.003233218, -0.00326901, -0.003313816, -0.003330729, -0.003324729, -0.003292188, -0.003188619, -0.003085305, -0.002892879, -0.002761475, -0.002583725, -0.002488855", \
            "-0.002703807, -0.002772047, -0.00282619, -0.002919095, -0.002983732, -0.003078747, -0.003132963, -0.003189799, -0.003202073, -0.003168311, -0.003106507, -0.002957573, -0.002837963, -0.002656932, -0.002551923", \
            "-0.001813611, -0.001923605, -0.002013858, -0.002175759, -0.0022947, -0.002484253, -0.002607619, -0.002778821, -0.002871575, -0.002965271, -0.002986551, -0.002947142, -0.002877629, -0.00273235, -0.002629686", \
            "-0.0008609421, -0.001005507, -0.001126533, -0.00134921, -0.001517553, -0.001795006, -0.001983153, -0.002260925, -0.002428004, -0.002638937, -0.002738346, -0.002812463, -0.002806724, -0.002727731, -0.002649008" \
          );
        }
      }
    }
  }
}
