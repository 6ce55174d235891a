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
