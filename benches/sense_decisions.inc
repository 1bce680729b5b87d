* ============================================================================
* sense_decisions.inc  decisions of the 128-amp offset sweep
* ============================================================================

* Included after the transient of sense_offsets.inc has run, with the
* control variable so_start set to the sweep's sense_start in seconds.
* Written by scripts/sense_offsets_gen.py.

* ---------------------------------------------------------------- decisions
* Q less QB of every amp at each level's strobe, one row a level
.control
set so_run = $curplot
let so_strobe = vector(19) * 1.5n + 2.1n + $so_start
setplot new
let time = {$so_run}.so_strobe
setscale time
let so_diff = interpolate({$so_run}.v(so_diff))
let so_supply = interpolate({$so_run}.v(so_vdd))
let so_d_000 = interpolate({$so_run}.v(so_q_000)) - interpolate({$so_run}.v(so_qb_000))
let so_d_001 = interpolate({$so_run}.v(so_q_001)) - interpolate({$so_run}.v(so_qb_001))
let so_d_002 = interpolate({$so_run}.v(so_q_002)) - interpolate({$so_run}.v(so_qb_002))
let so_d_003 = interpolate({$so_run}.v(so_q_003)) - interpolate({$so_run}.v(so_qb_003))
let so_d_004 = interpolate({$so_run}.v(so_q_004)) - interpolate({$so_run}.v(so_qb_004))
let so_d_005 = interpolate({$so_run}.v(so_q_005)) - interpolate({$so_run}.v(so_qb_005))
let so_d_006 = interpolate({$so_run}.v(so_q_006)) - interpolate({$so_run}.v(so_qb_006))
let so_d_007 = interpolate({$so_run}.v(so_q_007)) - interpolate({$so_run}.v(so_qb_007))
let so_d_008 = interpolate({$so_run}.v(so_q_008)) - interpolate({$so_run}.v(so_qb_008))
let so_d_009 = interpolate({$so_run}.v(so_q_009)) - interpolate({$so_run}.v(so_qb_009))
let so_d_010 = interpolate({$so_run}.v(so_q_010)) - interpolate({$so_run}.v(so_qb_010))
let so_d_011 = interpolate({$so_run}.v(so_q_011)) - interpolate({$so_run}.v(so_qb_011))
let so_d_012 = interpolate({$so_run}.v(so_q_012)) - interpolate({$so_run}.v(so_qb_012))
let so_d_013 = interpolate({$so_run}.v(so_q_013)) - interpolate({$so_run}.v(so_qb_013))
let so_d_014 = interpolate({$so_run}.v(so_q_014)) - interpolate({$so_run}.v(so_qb_014))
let so_d_015 = interpolate({$so_run}.v(so_q_015)) - interpolate({$so_run}.v(so_qb_015))
let so_d_016 = interpolate({$so_run}.v(so_q_016)) - interpolate({$so_run}.v(so_qb_016))
let so_d_017 = interpolate({$so_run}.v(so_q_017)) - interpolate({$so_run}.v(so_qb_017))
let so_d_018 = interpolate({$so_run}.v(so_q_018)) - interpolate({$so_run}.v(so_qb_018))
let so_d_019 = interpolate({$so_run}.v(so_q_019)) - interpolate({$so_run}.v(so_qb_019))
let so_d_020 = interpolate({$so_run}.v(so_q_020)) - interpolate({$so_run}.v(so_qb_020))
let so_d_021 = interpolate({$so_run}.v(so_q_021)) - interpolate({$so_run}.v(so_qb_021))
let so_d_022 = interpolate({$so_run}.v(so_q_022)) - interpolate({$so_run}.v(so_qb_022))
let so_d_023 = interpolate({$so_run}.v(so_q_023)) - interpolate({$so_run}.v(so_qb_023))
let so_d_024 = interpolate({$so_run}.v(so_q_024)) - interpolate({$so_run}.v(so_qb_024))
let so_d_025 = interpolate({$so_run}.v(so_q_025)) - interpolate({$so_run}.v(so_qb_025))
let so_d_026 = interpolate({$so_run}.v(so_q_026)) - interpolate({$so_run}.v(so_qb_026))
let so_d_027 = interpolate({$so_run}.v(so_q_027)) - interpolate({$so_run}.v(so_qb_027))
let so_d_028 = interpolate({$so_run}.v(so_q_028)) - interpolate({$so_run}.v(so_qb_028))
let so_d_029 = interpolate({$so_run}.v(so_q_029)) - interpolate({$so_run}.v(so_qb_029))
let so_d_030 = interpolate({$so_run}.v(so_q_030)) - interpolate({$so_run}.v(so_qb_030))
let so_d_031 = interpolate({$so_run}.v(so_q_031)) - interpolate({$so_run}.v(so_qb_031))
let so_d_032 = interpolate({$so_run}.v(so_q_032)) - interpolate({$so_run}.v(so_qb_032))
let so_d_033 = interpolate({$so_run}.v(so_q_033)) - interpolate({$so_run}.v(so_qb_033))
let so_d_034 = interpolate({$so_run}.v(so_q_034)) - interpolate({$so_run}.v(so_qb_034))
let so_d_035 = interpolate({$so_run}.v(so_q_035)) - interpolate({$so_run}.v(so_qb_035))
let so_d_036 = interpolate({$so_run}.v(so_q_036)) - interpolate({$so_run}.v(so_qb_036))
let so_d_037 = interpolate({$so_run}.v(so_q_037)) - interpolate({$so_run}.v(so_qb_037))
let so_d_038 = interpolate({$so_run}.v(so_q_038)) - interpolate({$so_run}.v(so_qb_038))
let so_d_039 = interpolate({$so_run}.v(so_q_039)) - interpolate({$so_run}.v(so_qb_039))
let so_d_040 = interpolate({$so_run}.v(so_q_040)) - interpolate({$so_run}.v(so_qb_040))
let so_d_041 = interpolate({$so_run}.v(so_q_041)) - interpolate({$so_run}.v(so_qb_041))
let so_d_042 = interpolate({$so_run}.v(so_q_042)) - interpolate({$so_run}.v(so_qb_042))
let so_d_043 = interpolate({$so_run}.v(so_q_043)) - interpolate({$so_run}.v(so_qb_043))
let so_d_044 = interpolate({$so_run}.v(so_q_044)) - interpolate({$so_run}.v(so_qb_044))
let so_d_045 = interpolate({$so_run}.v(so_q_045)) - interpolate({$so_run}.v(so_qb_045))
let so_d_046 = interpolate({$so_run}.v(so_q_046)) - interpolate({$so_run}.v(so_qb_046))
let so_d_047 = interpolate({$so_run}.v(so_q_047)) - interpolate({$so_run}.v(so_qb_047))
let so_d_048 = interpolate({$so_run}.v(so_q_048)) - interpolate({$so_run}.v(so_qb_048))
let so_d_049 = interpolate({$so_run}.v(so_q_049)) - interpolate({$so_run}.v(so_qb_049))
let so_d_050 = interpolate({$so_run}.v(so_q_050)) - interpolate({$so_run}.v(so_qb_050))
let so_d_051 = interpolate({$so_run}.v(so_q_051)) - interpolate({$so_run}.v(so_qb_051))
let so_d_052 = interpolate({$so_run}.v(so_q_052)) - interpolate({$so_run}.v(so_qb_052))
let so_d_053 = interpolate({$so_run}.v(so_q_053)) - interpolate({$so_run}.v(so_qb_053))
let so_d_054 = interpolate({$so_run}.v(so_q_054)) - interpolate({$so_run}.v(so_qb_054))
let so_d_055 = interpolate({$so_run}.v(so_q_055)) - interpolate({$so_run}.v(so_qb_055))
let so_d_056 = interpolate({$so_run}.v(so_q_056)) - interpolate({$so_run}.v(so_qb_056))
let so_d_057 = interpolate({$so_run}.v(so_q_057)) - interpolate({$so_run}.v(so_qb_057))
let so_d_058 = interpolate({$so_run}.v(so_q_058)) - interpolate({$so_run}.v(so_qb_058))
let so_d_059 = interpolate({$so_run}.v(so_q_059)) - interpolate({$so_run}.v(so_qb_059))
let so_d_060 = interpolate({$so_run}.v(so_q_060)) - interpolate({$so_run}.v(so_qb_060))
let so_d_061 = interpolate({$so_run}.v(so_q_061)) - interpolate({$so_run}.v(so_qb_061))
let so_d_062 = interpolate({$so_run}.v(so_q_062)) - interpolate({$so_run}.v(so_qb_062))
let so_d_063 = interpolate({$so_run}.v(so_q_063)) - interpolate({$so_run}.v(so_qb_063))
let so_d_064 = interpolate({$so_run}.v(so_q_064)) - interpolate({$so_run}.v(so_qb_064))
let so_d_065 = interpolate({$so_run}.v(so_q_065)) - interpolate({$so_run}.v(so_qb_065))
let so_d_066 = interpolate({$so_run}.v(so_q_066)) - interpolate({$so_run}.v(so_qb_066))
let so_d_067 = interpolate({$so_run}.v(so_q_067)) - interpolate({$so_run}.v(so_qb_067))
let so_d_068 = interpolate({$so_run}.v(so_q_068)) - interpolate({$so_run}.v(so_qb_068))
let so_d_069 = interpolate({$so_run}.v(so_q_069)) - interpolate({$so_run}.v(so_qb_069))
let so_d_070 = interpolate({$so_run}.v(so_q_070)) - interpolate({$so_run}.v(so_qb_070))
let so_d_071 = interpolate({$so_run}.v(so_q_071)) - interpolate({$so_run}.v(so_qb_071))
let so_d_072 = interpolate({$so_run}.v(so_q_072)) - interpolate({$so_run}.v(so_qb_072))
let so_d_073 = interpolate({$so_run}.v(so_q_073)) - interpolate({$so_run}.v(so_qb_073))
let so_d_074 = interpolate({$so_run}.v(so_q_074)) - interpolate({$so_run}.v(so_qb_074))
let so_d_075 = interpolate({$so_run}.v(so_q_075)) - interpolate({$so_run}.v(so_qb_075))
let so_d_076 = interpolate({$so_run}.v(so_q_076)) - interpolate({$so_run}.v(so_qb_076))
let so_d_077 = interpolate({$so_run}.v(so_q_077)) - interpolate({$so_run}.v(so_qb_077))
let so_d_078 = interpolate({$so_run}.v(so_q_078)) - interpolate({$so_run}.v(so_qb_078))
let so_d_079 = interpolate({$so_run}.v(so_q_079)) - interpolate({$so_run}.v(so_qb_079))
let so_d_080 = interpolate({$so_run}.v(so_q_080)) - interpolate({$so_run}.v(so_qb_080))
let so_d_081 = interpolate({$so_run}.v(so_q_081)) - interpolate({$so_run}.v(so_qb_081))
let so_d_082 = interpolate({$so_run}.v(so_q_082)) - interpolate({$so_run}.v(so_qb_082))
let so_d_083 = interpolate({$so_run}.v(so_q_083)) - interpolate({$so_run}.v(so_qb_083))
let so_d_084 = interpolate({$so_run}.v(so_q_084)) - interpolate({$so_run}.v(so_qb_084))
let so_d_085 = interpolate({$so_run}.v(so_q_085)) - interpolate({$so_run}.v(so_qb_085))
let so_d_086 = interpolate({$so_run}.v(so_q_086)) - interpolate({$so_run}.v(so_qb_086))
let so_d_087 = interpolate({$so_run}.v(so_q_087)) - interpolate({$so_run}.v(so_qb_087))
let so_d_088 = interpolate({$so_run}.v(so_q_088)) - interpolate({$so_run}.v(so_qb_088))
let so_d_089 = interpolate({$so_run}.v(so_q_089)) - interpolate({$so_run}.v(so_qb_089))
let so_d_090 = interpolate({$so_run}.v(so_q_090)) - interpolate({$so_run}.v(so_qb_090))
let so_d_091 = interpolate({$so_run}.v(so_q_091)) - interpolate({$so_run}.v(so_qb_091))
let so_d_092 = interpolate({$so_run}.v(so_q_092)) - interpolate({$so_run}.v(so_qb_092))
let so_d_093 = interpolate({$so_run}.v(so_q_093)) - interpolate({$so_run}.v(so_qb_093))
let so_d_094 = interpolate({$so_run}.v(so_q_094)) - interpolate({$so_run}.v(so_qb_094))
let so_d_095 = interpolate({$so_run}.v(so_q_095)) - interpolate({$so_run}.v(so_qb_095))
let so_d_096 = interpolate({$so_run}.v(so_q_096)) - interpolate({$so_run}.v(so_qb_096))
let so_d_097 = interpolate({$so_run}.v(so_q_097)) - interpolate({$so_run}.v(so_qb_097))
let so_d_098 = interpolate({$so_run}.v(so_q_098)) - interpolate({$so_run}.v(so_qb_098))
let so_d_099 = interpolate({$so_run}.v(so_q_099)) - interpolate({$so_run}.v(so_qb_099))
let so_d_100 = interpolate({$so_run}.v(so_q_100)) - interpolate({$so_run}.v(so_qb_100))
let so_d_101 = interpolate({$so_run}.v(so_q_101)) - interpolate({$so_run}.v(so_qb_101))
let so_d_102 = interpolate({$so_run}.v(so_q_102)) - interpolate({$so_run}.v(so_qb_102))
let so_d_103 = interpolate({$so_run}.v(so_q_103)) - interpolate({$so_run}.v(so_qb_103))
let so_d_104 = interpolate({$so_run}.v(so_q_104)) - interpolate({$so_run}.v(so_qb_104))
let so_d_105 = interpolate({$so_run}.v(so_q_105)) - interpolate({$so_run}.v(so_qb_105))
let so_d_106 = interpolate({$so_run}.v(so_q_106)) - interpolate({$so_run}.v(so_qb_106))
let so_d_107 = interpolate({$so_run}.v(so_q_107)) - interpolate({$so_run}.v(so_qb_107))
let so_d_108 = interpolate({$so_run}.v(so_q_108)) - interpolate({$so_run}.v(so_qb_108))
let so_d_109 = interpolate({$so_run}.v(so_q_109)) - interpolate({$so_run}.v(so_qb_109))
let so_d_110 = interpolate({$so_run}.v(so_q_110)) - interpolate({$so_run}.v(so_qb_110))
let so_d_111 = interpolate({$so_run}.v(so_q_111)) - interpolate({$so_run}.v(so_qb_111))
let so_d_112 = interpolate({$so_run}.v(so_q_112)) - interpolate({$so_run}.v(so_qb_112))
let so_d_113 = interpolate({$so_run}.v(so_q_113)) - interpolate({$so_run}.v(so_qb_113))
let so_d_114 = interpolate({$so_run}.v(so_q_114)) - interpolate({$so_run}.v(so_qb_114))
let so_d_115 = interpolate({$so_run}.v(so_q_115)) - interpolate({$so_run}.v(so_qb_115))
let so_d_116 = interpolate({$so_run}.v(so_q_116)) - interpolate({$so_run}.v(so_qb_116))
let so_d_117 = interpolate({$so_run}.v(so_q_117)) - interpolate({$so_run}.v(so_qb_117))
let so_d_118 = interpolate({$so_run}.v(so_q_118)) - interpolate({$so_run}.v(so_qb_118))
let so_d_119 = interpolate({$so_run}.v(so_q_119)) - interpolate({$so_run}.v(so_qb_119))
let so_d_120 = interpolate({$so_run}.v(so_q_120)) - interpolate({$so_run}.v(so_qb_120))
let so_d_121 = interpolate({$so_run}.v(so_q_121)) - interpolate({$so_run}.v(so_qb_121))
let so_d_122 = interpolate({$so_run}.v(so_q_122)) - interpolate({$so_run}.v(so_qb_122))
let so_d_123 = interpolate({$so_run}.v(so_q_123)) - interpolate({$so_run}.v(so_qb_123))
let so_d_124 = interpolate({$so_run}.v(so_q_124)) - interpolate({$so_run}.v(so_qb_124))
let so_d_125 = interpolate({$so_run}.v(so_q_125)) - interpolate({$so_run}.v(so_qb_125))
let so_d_126 = interpolate({$so_run}.v(so_q_126)) - interpolate({$so_run}.v(so_qb_126))
let so_d_127 = interpolate({$so_run}.v(so_q_127)) - interpolate({$so_run}.v(so_qb_127))
set wr_singlescale
set wr_vecnames
wrdata sense_decisions.txt so_diff so_supply so_d_000 so_d_001 so_d_002 so_d_003 so_d_004 so_d_005 so_d_006 so_d_007 so_d_008 so_d_009 so_d_010 so_d_011 so_d_012 so_d_013 so_d_014 so_d_015 so_d_016 so_d_017 so_d_018 so_d_019 so_d_020 so_d_021 so_d_022 so_d_023 so_d_024 so_d_025 so_d_026 so_d_027 so_d_028 so_d_029 so_d_030 so_d_031 so_d_032 so_d_033 so_d_034 so_d_035 so_d_036 so_d_037 so_d_038 so_d_039 so_d_040 so_d_041 so_d_042 so_d_043 so_d_044 so_d_045 so_d_046 so_d_047 so_d_048 so_d_049 so_d_050 so_d_051 so_d_052 so_d_053 so_d_054 so_d_055 so_d_056 so_d_057 so_d_058 so_d_059 so_d_060 so_d_061 so_d_062 so_d_063 so_d_064 so_d_065 so_d_066 so_d_067 so_d_068 so_d_069 so_d_070 so_d_071 so_d_072 so_d_073 so_d_074 so_d_075 so_d_076 so_d_077 so_d_078 so_d_079 so_d_080 so_d_081 so_d_082 so_d_083 so_d_084 so_d_085 so_d_086 so_d_087 so_d_088 so_d_089 so_d_090 so_d_091 so_d_092 so_d_093 so_d_094 so_d_095 so_d_096 so_d_097 so_d_098 so_d_099 so_d_100 so_d_101 so_d_102 so_d_103 so_d_104 so_d_105 so_d_106 so_d_107 so_d_108 so_d_109 so_d_110 so_d_111 so_d_112 so_d_113 so_d_114 so_d_115 so_d_116 so_d_117 so_d_118 so_d_119 so_d_120 so_d_121 so_d_122 so_d_123 so_d_124 so_d_125 so_d_126 so_d_127
setplot {$so_run}
.endc
