* The cells of bench stability
* bgr_core
.subckt bgr_qarray q1 q2 vss
XQ1_0 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_1 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_2 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_3 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_4 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_5 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_6 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_7 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_8 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_9 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_10 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_11 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_12 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_13 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_14 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_15 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_16 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_17 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_18 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_19 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_20 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_21 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_22 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_23 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_24 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_25 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_26 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_27 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_28 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_29 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_30 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ1_31 q1 q1 vss vss npn13G2 nx=1 selft=0
XQ2_0 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_1 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_2 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_3 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_4 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_5 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_6 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_7 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_8 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_9 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_10 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_11 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_12 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_13 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_14 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_15 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_16 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_17 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_18 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_19 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_20 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_21 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_22 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_23 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_24 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_25 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_26 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_27 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_28 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_29 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_30 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_31 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_32 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_33 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_34 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_35 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_36 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_37 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_38 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_39 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_40 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_41 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_42 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_43 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_44 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_45 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_46 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_47 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_48 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_49 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_50 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_51 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_52 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_53 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_54 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_55 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_56 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_57 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_58 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_59 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_60 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_61 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_62 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_63 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_64 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_65 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_66 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_67 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_68 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_69 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_70 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_71 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_72 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_73 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_74 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_75 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_76 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_77 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_78 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_79 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_80 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_81 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_82 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_83 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_84 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_85 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_86 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_87 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_88 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_89 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_90 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_91 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_92 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_93 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_94 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_95 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_96 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_97 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_98 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_99 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_100 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_101 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_102 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_103 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_104 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_105 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_106 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_107 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_108 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_109 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_110 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_111 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_112 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_113 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_114 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_115 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_116 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_117 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_118 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_119 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_120 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_121 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_122 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_123 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_124 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_125 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_126 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_127 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_128 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_129 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_130 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_131 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_132 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_133 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_134 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_135 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_136 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_137 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_138 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_139 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_140 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_141 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_142 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_143 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_144 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_145 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_146 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_147 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_148 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_149 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_150 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_151 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_152 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_153 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_154 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_155 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_156 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_157 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_158 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_159 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_160 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_161 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_162 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_163 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_164 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_165 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_166 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_167 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_168 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_169 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_170 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_171 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_172 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_173 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_174 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_175 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_176 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_177 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_178 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_179 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_180 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_181 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_182 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_183 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_184 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_185 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_186 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_187 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_188 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_189 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_190 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_191 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_192 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_193 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_194 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_195 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_196 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_197 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_198 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_199 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_200 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_201 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_202 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_203 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_204 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_205 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_206 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_207 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_208 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_209 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_210 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_211 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_212 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_213 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_214 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_215 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_216 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_217 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_218 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_219 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_220 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_221 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_222 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_223 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_224 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_225 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_226 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_227 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_228 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_229 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_230 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_231 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_232 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_233 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_234 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_235 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_236 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_237 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_238 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_239 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_240 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_241 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_242 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_243 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_244 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_245 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_246 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_247 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_248 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_249 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_250 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_251 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_252 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_253 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_254 q2 q2 vss vss npn13G2 nx=1 selft=0
XQ2_255 q2 q2 vss vss npn13G2 nx=1 selft=0
.ends bgr_qarray

.subckt bgr_core vdda vss vinit amp_out pg nbias
XMP1 leg1 pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMP2 leg2 pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMP3 vinit pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XQ leg1 q2 vss bgr_qarray
XR0 leg2 q2 vss rppd w=0.5u l=67u
XR1 leg1 vss vss rppd w=0.5u l=561u
XR2 leg2 vss vss rppd w=0.5u l=561u
XR3 vinit vss vss rppd w=0.5u l=321u
XCV vinit vss cap_cmim w=64u l=64u
XCB leg1 vss cap_cmim w=28u l=28u
XMN1 load leg1 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMN2 a1 leg2 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMT tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XML1 load load vdda vdda sg13_lv_pmos w=16u l=6u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XML2 a1 load vdda vdda sg13_lv_pmos w=16u l=6u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMS amp_out a1 vdda vdda sg13_lv_pmos w=16u l=1.5u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMK amp_out casc sink vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMI sink nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCC a1 zero cap_cmim w=48u l=48u
XRZ zero amp_out vss rppd w=0.5u l=99u
XRF pg pg_filt vss rppd w=0.5u l=396u
XCF pg_filt vdda cap_cmim w=26u l=26u
XMB1 nbias pg_filt vdda vdda sg13_lv_pmos w=9u l=8u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u
XMB2 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMB3 casc pg_filt vdda vdda sg13_lv_pmos w=4.5u l=8u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u
XMB4 casc casc vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMU5 run pg vdda vdda sg13_lv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMU6A run vdda leak1 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMU6B leak1 vdda leak2 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMU6C leak2 vdda vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMU1 startup run vdda vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMU7 startup vinit vdda vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMU2 startup run sense vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMU8 sense vinit vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMU3 pg startup vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMU4 leg2 startup vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
CW1 vinit vss 5f
CW2 a1    vss 5f
CW3 pg    vss 5f
CW4 leg1  vss 5f
CW5 leg2  vss 5f
.ends bgr_core

* ugbuf
.subckt ugbuf vdda vss inp inn out nbias
XM14 rep nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM15 pb inp rep vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM11 pb pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12 vcas pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM13 vcas vcas rep vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCV vcas inp cap_cmim w=26u l=26u
XM5 tail nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u
XM1 cp inp tail vss sg13_lv_nmos w=32u l=6u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
XM3 cn inn tail vss sg13_lv_nmos w=32u l=6u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
XM2 x vcas cp vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XM4 m vcas cn vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XM6 m m vdda vdda sg13_lv_pmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM7 x m vdda vdda sg13_lv_pmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM8 out x vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM9 out nbias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=1.8p ad=1.8p ps=13.8u pd=13.8u
XC1 cp out cap_cmim w=29u l=29u
Cwx    x    vss 5f
Cwcp   cp   vss 3f
Cwcn   cn   vss 3f
Cwm    m    vss 3f
Cwtail tail vss 3f
Cwvcas vcas vss 2f
Cwout  out  vss 5f
.ends ugbuf

* tap_ladder
.subckt tap_ladder vdda vss vbuf hi lo wcode0 wcode1 wcode2 wcode3 nbias
XMN1 pd nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP1 pd pd vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 ps pd vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2 ns nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP10 wcode0_b wcode0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN10 wcode0_b wcode0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP11 wcode1_b wcode1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN11 wcode1_b wcode1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP12 wcode2_b wcode2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN12 wcode2_b wcode2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP13 wcode3_b wcode3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN13 wcode3_b wcode3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XRU1 vbuf u1 vss rppd w=1u l=3.62u
XRU2 u1 u2 vss rppd w=1u l=3.62u
XRU3 u2 u3 vss rppd w=1u l=3.62u
XRU4 u3 u4 vss rppd w=1u l=3.62u
XRU5 u4 u5 vss rppd w=1u l=3.62u
XRU6 u5 u6 vss rppd w=1u l=3.62u
XRU7 u6 u7 vss rppd w=1u l=3.62u
XRU8 u7 u8 vss rppd w=1u l=3.62u
XRU9 u8 u9 vss rppd w=1u l=3.62u
XRU10 u9 u10 vss rppd w=1u l=3.62u
XRU11 u10 u11 vss rppd w=1u l=3.62u
XRU12 u11 u12 vss rppd w=1u l=3.62u
XRU13 u12 u13 vss rppd w=1u l=3.62u
XRU14 u13 u14 vss rppd w=1u l=3.62u
XRU15 u14 u15 vss rppd w=1u l=3.62u
XRU16 u15 hi vss rppd w=1u l=3.62u
XRD1 vbuf d1 vss rppd w=1u l=3.62u
XRD2 d1 d2 vss rppd w=1u l=3.62u
XRD3 d2 d3 vss rppd w=1u l=3.62u
XRD4 d3 d4 vss rppd w=1u l=3.62u
XRD5 d4 d5 vss rppd w=1u l=3.62u
XRD6 d5 d6 vss rppd w=1u l=3.62u
XRD7 d6 d7 vss rppd w=1u l=3.62u
XRD8 d7 d8 vss rppd w=1u l=3.62u
XRD9 d8 d9 vss rppd w=1u l=3.62u
XRD10 d9 d10 vss rppd w=1u l=3.62u
XRD11 d10 d11 vss rppd w=1u l=3.62u
XRD12 d11 d12 vss rppd w=1u l=3.62u
XRD13 d12 d13 vss rppd w=1u l=3.62u
XRD14 d13 d14 vss rppd w=1u l=3.62u
XRD15 d14 d15 vss rppd w=1u l=3.62u
XRD16 d15 lo vss rppd w=1u l=3.62u
XPS3A p3_0 wcode3 ps vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS3B p3_1 wcode3_b ps vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2A p2_0 wcode2 p3_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2B p2_1 wcode2_b p3_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2C p2_2 wcode2 p3_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2D p2_3 wcode2_b p3_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1A p1_0 wcode1 p2_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1B p1_1 wcode1_b p2_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1C p1_2 wcode1 p2_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1D p1_3 wcode1_b p2_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1E p1_4 wcode1 p2_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1F p1_5 wcode1_b p2_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1G p1_6 wcode1 p2_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1H p1_7 wcode1_b p2_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0A u1 wcode0 p1_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0B u2 wcode0_b p1_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0C u3 wcode0 p1_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0D u4 wcode0_b p1_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0E u5 wcode0 p1_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0F u6 wcode0_b p1_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0G u7 wcode0 p1_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0H u8 wcode0_b p1_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0I u9 wcode0 p1_4 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0J u10 wcode0_b p1_4 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0K u11 wcode0 p1_5 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0L u12 wcode0_b p1_5 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0M u13 wcode0 p1_6 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0N u14 wcode0_b p1_6 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0O u15 wcode0 p1_7 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0P hi wcode0_b p1_7 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS3A n3_0 wcode3_b ns vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS3B n3_1 wcode3 ns vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2A n2_0 wcode2_b n3_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2B n2_1 wcode2 n3_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2C n2_2 wcode2_b n3_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2D n2_3 wcode2 n3_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1A n1_0 wcode1_b n2_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1B n1_1 wcode1 n2_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1C n1_2 wcode1_b n2_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1D n1_3 wcode1 n2_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1E n1_4 wcode1_b n2_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1F n1_5 wcode1 n2_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1G n1_6 wcode1_b n2_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1H n1_7 wcode1 n2_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0A d1 wcode0_b n1_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0B d2 wcode0 n1_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0C d3 wcode0_b n1_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0D d4 wcode0 n1_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0E d5 wcode0_b n1_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0F d6 wcode0 n1_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0G d7 wcode0_b n1_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0H d8 wcode0 n1_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0I d9 wcode0_b n1_4 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0J d10 wcode0 n1_4 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0K d11 wcode0_b n1_5 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0L d12 wcode0 n1_5 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0M d13 wcode0_b n1_6 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0N d14 wcode0 n1_6 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0O d15 wcode0_b n1_7 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0P lo wcode0 n1_7 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cw1 hi vss 5f
Cw2 lo vss 5f
Cw3 ps vss 5f
Cw4 ns vss 5f
.ends tap_ladder

* win_comp
.subckt win_comp vdda vss inp inn out nbias nbias_alt
XM0 tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM0B tail nbias_alt vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM1 load_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
XM2 load_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
XM3 load_p load_p vdda vdda sg13_lv_pmos w=2u l=2u ng=4 as=0.45p ad=0.3p ps=4.8u pd=3.2u
XM4 load_n load_n vdda vdda sg13_lv_pmos w=2u l=2u ng=4 as=0.45p ad=0.3p ps=4.8u pd=3.2u
XM6 gain load_p vdda vdda sg13_lv_pmos w=2.5u l=2u ng=5 as=0.45p ad=0.45p ps=4.8u pd=4.8u
XM5 sink load_n vdda vdda sg13_lv_pmos w=2.5u l=2u ng=5 as=0.45p ad=0.45p ps=4.8u pd=4.8u
XM7 sink sink vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM8 gain sink vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMHU hold_up load_p vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMSU gain gain_b hold_up vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMHD hold_dn load_n vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMSD sink out hold_dn vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1N gain_b gain stack_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1M stack_n gain vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1P gain_b gain stack_p vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI1Q stack_p gain vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI2N out gain_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI2P out gain_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
CWLP  load_p   vss  2f
CWLN  load_n   vss  2f
CWS   sink     vss  2f
CWG   gain     vss  2f
CWGB  gain_b   vss  1f
.ends win_comp

* tg_drive
.subckt tg_drive vdda vss iso en en_b
XMP1 en iso vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
XMN1 en iso vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 en_b en vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
XMN2 en_b en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cw1 en   vss 10f
Cw2 en_b vss 10f
.ends tg_drive

* iso_switch
.subckt iso_switch vbuf vout en en_b vdda vss
XR1 vbuf mid vss rppd w=0.5u l=98.2u
XMN1 mid en vout vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u
XMP1 mid en_b vout vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u
Cw1 mid vss 5f
.ends iso_switch

* cout
.subckt cout vout vss
XC1 vout vss cap_cmim w=50u l=50u
XC2 vout vss cap_cmim w=50u l=50u
XC3 vout vss cap_cmim w=50u l=50u
XC4 vout vss cap_cmim w=50u l=50u
XC5 vout vss cap_cmim w=50u l=50u
XC6 vout vss cap_cmim w=50u l=50u
XC7 vout vss cap_cmim w=50u l=50u
XC8 vout vss cap_cmim w=50u l=50u
XC9 vout vss cap_cmim w=50u l=50u
XC10 vout vss cap_cmim w=50u l=50u
XC11 vout vss cap_cmim w=50u l=50u
XC12 vout vss cap_cmim w=50u l=50u
XC13 vout vss cap_cmim w=50u l=50u
XC14 vout vss cap_cmim w=50u l=50u
XC15 vout vss cap_cmim w=50u l=50u
XC16 vout vss cap_cmim w=50u l=50u
.ends cout
