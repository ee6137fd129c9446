* typed out by core_wires.py from the extraction of the core that layout/core.py draws, do not edit
* 1465 fF in all; inner nets of the blocks are reached by their hierarchical names
cw0 fnn fnp 1.451e-14
cw1 fnn gnan 5.465e-15
cw2 fnn gnap 7.997e-16
cw3 fnn outn 6.486e-15
cw4 fnn outp 7.474e-16
cw5 fnn vbcm 1.805e-15
cw6 fnn vbnf 2.834e-15
cw7 fnn vca 2.795e-15
cw8 fnn vdd 5.64e-18
cw9 fnn vss 1.691e-14
cw10 fnn xboostn.cmdump 2.24e-18
cw11 fnn xboostn.cmfb 3.877e-17
cw12 fnn xboostn.cmtailn 8.32e-17
cw13 fnn xboostn.cmtailp 3.074e-17
cw14 fnn xboostn.foldn 4.247e-16
cw15 fnn xboostn.foldp 3.891e-17
cw16 fnn xboostn.stack 1.304e-16
cw17 fnn xboostn.tail 3.135e-15
cw18 fnn xota.tail 2.224e-14
cw19 fnn ybn 7.215e-15
cw20 fnn ybp 8.469e-16
cw21 fnp gnan 3.117e-16
cw22 fnp gnap 5.24e-15
cw23 fnp gpap 1.04e-18
cw24 fnp outn 2.549e-15
cw25 fnp outp 7.256e-15
cw26 fnp vbcm 1.953e-15
cw27 fnp vbnf 2.813e-15
cw28 fnp vca 5.011e-15
cw29 fnp vdd 8.75e-18
cw30 fnp vss 1.618e-14
cw31 fnp xboostn.cmdump 3.919e-17
cw32 fnp xboostn.cmfb 6.215e-17
cw33 fnp xboostn.cmtailn 3.074e-17
cw34 fnp xboostn.cmtailp 8.073e-17
cw35 fnp xboostn.cn 5.025e-17
cw36 fnp xboostn.foldn 6.029e-17
cw37 fnp xboostn.foldp 4.359e-16
cw38 fnp xboostn.mid 2.399e-17
cw39 fnp xboostn.stack 1.304e-16
cw40 fnp xboostn.tail 2.542e-15
cw41 fnp xota.tail 2.31e-14
cw42 fnp ybn 6.366e-16
cw43 fnp ybp 6.477e-15
cw44 gnan gnap 4.509e-15
cw45 gnan ibn 2.605e-15
cw46 gnan outn 2.388e-15
cw47 gnan outp 1.852e-16
cw48 gnan vbcm 3.214e-16
cw49 gnan vbcn 2.059e-17
cw50 gnan vbnf 1.821e-16
cw51 gnan vca 3.501e-16
cw52 gnan vdd 1.257e-15
cw53 gnan vss 1.58e-14
cw54 gnan xboostn.cmdump 1.112e-16
cw55 gnan xboostn.cmfb 7.175e-17
cw56 gnan xboostn.cmtailn 3.881e-16
cw57 gnan xboostn.cmtailp 3.491e-17
cw58 gnan xboostn.cn 1.022e-16
cw59 gnan xboostn.cp 4.669e-16
cw60 gnan xboostn.foldn 6.173e-16
cw61 gnan xboostn.foldp 2.812e-16
cw62 gnan xboostn.srcn 7.941e-16
cw63 gnan xboostn.srcp 2.505e-16
cw64 gnan xboostn.stack 1.824e-16
cw65 gnan xboostn.tail 3.288e-16
cw66 gnan xota.tail 7.11e-18
cw67 gnap ibn 1.72e-16
cw68 gnap outn 3.61e-16
cw69 gnap outp 2.528e-15
cw70 gnap vbcm 2.719e-16
cw71 gnap vbcn 2.413e-17
cw72 gnap vbnf 1.821e-16
cw73 gnap vca 3.595e-16
cw74 gnap vdd 1.293e-15
cw75 gnap vss 1.209e-14
cw76 gnap xboostn.cmdump 2.561e-15
cw77 gnap xboostn.cmfb 1.925e-16
cw78 gnap xboostn.cmtailn 1.061e-16
cw79 gnap xboostn.cmtailp 3.485e-16
cw80 gnap xboostn.cn 2.973e-16
cw81 gnap xboostn.cp 2.093e-16
cw82 gnap xboostn.foldn 2.424e-16
cw83 gnap xboostn.foldp 5.225e-16
cw84 gnap xboostn.mid 4.262e-17
cw85 gnap xboostn.srcn 2.485e-16
cw86 gnap xboostn.srcp 1.557e-15
cw87 gnap xboostn.stack 1.826e-16
cw88 gnap xboostn.tail 2.14e-16
cw89 gnap xota.tail 7.11e-18
cw90 gpan gpap 6.532e-15
cw91 gpan ibp 2.833e-16
cw92 gpan outn 5.5e-15
cw93 gpan outp 2.734e-16
cw94 gpan spn 7.819e-15
cw95 gpan spp 6.728e-16
cw96 gpan vbcp 1.963e-17
cw97 gpan vbp 5.92e-16
cw98 gpan vbpf 5.889e-16
cw99 gpan vdd 1.829e-14
cw100 gpan vss 7.206e-15
cw101 gpan xboostp.bp 4.199e-16
cw102 gpan xboostp.cmdump 1.188e-16
cw103 gpan xboostp.cmfb 2.53e-16
cw104 gpan xboostp.cmtailn 3.473e-16
cw105 gpan xboostp.cmtailp 8.261e-17
cw106 gpan xboostp.cn 3.716e-16
cw107 gpan xboostp.cp 2.016e-15
cw108 gpan xboostp.foldn 1.898e-15
cw109 gpan xboostp.foldp 8.534e-16
cw110 gpan xboostp.sinkn 9.454e-16
cw111 gpan xboostp.sinkp 1.003e-16
cw112 gpan xboostp.stack 9.177e-17
cw113 gpan xboostp.tail 5.901e-17
cw114 gpan xota.tail 9.259e-16
cw115 gpap ibp 7.939e-16
cw116 gpap outn 4.288e-16
cw117 gpap outp 5.505e-15
cw118 gpap spn 5.62e-16
cw119 gpap spp 8.415e-15
cw120 gpap vbcp 1.903e-17
cw121 gpap vbp 5.917e-16
cw122 gpap vbpf 5.884e-16
cw123 gpap vdd 1.824e-14
cw124 gpap vss 6.07e-15
cw125 gpap xboostp.bp 3.122e-15
cw126 gpap xboostp.cmdump 7.168e-16
cw127 gpap xboostp.cmfb 2.214e-16
cw128 gpap xboostp.cmtailn 8.761e-17
cw129 gpap xboostp.cmtailp 1.589e-16
cw130 gpap xboostp.cn 2.374e-16
cw131 gpap xboostp.cp 1.722e-16
cw132 gpap xboostp.foldn 1.381e-16
cw133 gpap xboostp.foldp 9.214e-16
cw134 gpap xboostp.sinkn 1.252e-16
cw135 gpap xboostp.sinkp 8.565e-16
cw136 gpap xboostp.stack 8.245e-17
cw137 gpap xboostp.tail 2.918e-16
cw138 gpap xota.tail 5.562e-16
cw139 ibn outn 1.619e-16
cw140 ibn outp 1.894e-16
cw141 ibn vbcm 1.737e-16
cw142 ibn vca 3.154e-16
cw143 ibn vdd 3.277e-14
cw144 ibn vss 5.995e-16
cw145 ibn xboostn.cmdump 2.329e-16
cw146 ibn xboostn.cmfb 1.358e-16
cw147 ibn xboostn.cn 1.627e-15
cw148 ibn xboostn.cp 3.2e-16
cw149 ibn xboostn.srcn 1.31e-15
cw150 ibn xboostn.srcp 1.378e-15
cw151 ibn xboostn.stack 1.407e-16
cw152 ibn xboostn.tail 2.198e-15
cw153 ibp spn 8.9e-16
cw154 ibp spp 3.004e-17
cw155 ibp vbcp 1.801e-15
cw156 ibp vss 6.144e-14
cw157 ibp xboostp.cmdump 3.144e-17
cw158 ibp xboostp.cmfb 3.18e-17
cw159 ibp xboostp.cmtailn 5.681e-16
cw160 ibp xboostp.cmtailp 7.97e-16
cw161 ibp xboostp.cn 5.948e-16
cw162 ibp xboostp.cp 1.302e-16
cw163 ibp xboostp.foldn 6.73e-16
cw164 ibp xboostp.foldp 6.676e-16
cw165 ibp xboostp.sinkn 7.101e-16
cw166 ibp xboostp.sinkp 6.692e-16
cw167 ibp xboostp.stack 2.612e-17
cw168 ibp xboostp.tail 4.879e-15
cw169 outn outp 5.546e-15
cw170 outn p1 7.051e-17
cw171 outn p1b 6.884e-17
cw172 outn p2 4.105e-17
cw173 outn p2b 4.258e-17
cw174 outn spn 1.43e-14
cw175 outn spp 5.196e-16
cw176 outn vbcm 1.065e-15
cw177 outn vbcn 4.696e-17
cw178 outn vbnf 1.899e-16
cw179 outn vbp 7.53e-18
cw180 outn vbpf 9.33e-18
cw181 outn vca 2.06e-15
cw182 outn vcm 4.448e-17
cw183 outn vdd 8.208e-15
cw184 outn vss 7.618e-15
cw185 outn xboostn.cmdump 4.37e-17
cw186 outn xboostn.cmfb 2.099e-15
cw187 outn xboostn.cmtailn 3.734e-17
cw188 outn xboostn.cmtailp 3.46e-17
cw189 outn xboostn.cn 1.398e-17
cw190 outn xboostn.cp 8.515e-17
cw191 outn xboostn.foldn 8.601e-16
cw192 outn xboostn.foldp 9.873e-17
cw193 outn xboostn.srcn 3.282e-17
cw194 outn xboostn.srcp 4.231e-17
cw195 outn xboostn.stack 1.631e-16
cw196 outn xboostn.tail 2.615e-16
cw197 outn xcmfb.rcn 2.053e-15
cw198 outn xcmfb.ron 1.544e-15
cw199 outn xota.tail 1.378e-15
cw200 outn ybn 3.354e-16
cw201 outn ybp 3.363e-16
cw202 outp p1 7.049e-17
cw203 outp p1b 6.886e-17
cw204 outp p2 4.036e-17
cw205 outp p2b 4.129e-17
cw206 outp spn 3.142e-15
cw207 outp spp 1.31e-14
cw208 outp vbcm 8.846e-16
cw209 outp vbcn 5.359e-17
cw210 outp vbnf 2.144e-16
cw211 outp vbp 4.41e-18
cw212 outp vbpf 5.26e-18
cw213 outp vca 2.456e-15
cw214 outp vcm 5.864e-17
cw215 outp vdd 5.504e-15
cw216 outp vss 9.422e-15
cw217 outp xboostn.cmdump 4.386e-17
cw218 outp xboostn.cmfb 9.312e-17
cw219 outp xboostn.cmtailn 3.46e-17
cw220 outp xboostn.cmtailp 4.223e-17
cw221 outp xboostn.cn 4.815e-17
cw222 outp xboostn.cp 9.57e-17
cw223 outp xboostn.foldn 9.156e-17
cw224 outp xboostn.foldp 8.646e-16
cw225 outp xboostn.srcn 4.167e-17
cw226 outp xboostn.srcp 6.115e-17
cw227 outp xboostn.stack 1.631e-16
cw228 outp xboostn.tail 2.533e-15
cw229 outp xcmfb.rcp 2.293e-15
cw230 outp xcmfb.ron 1.07e-18
cw231 outp xcmfb.rop 1.576e-15
cw232 outp xota.tail 1.575e-15
cw233 outp ybn 3.422e-16
cw234 outp ybp 5.604e-16
cw235 p1 p2 1.94e-15
cw236 p1 vbcm 1.368e-17
cw237 p1 vca 5.189e-16
cw238 p1 vcm 1.478e-17
cw239 p1 vss 1.066e-15
cw240 p1 xcmfb.rcn 6.25e-17
cw241 p1 xcmfb.rcp 1.235e-16
cw242 p1 xcmfb.ron 8.375e-17
cw243 p1 xcmfb.rop 8.398e-17
cw244 p1b p2b 1.928e-15
cw245 p1b vbcm 4.247e-17
cw246 p1b vca 5.098e-16
cw247 p1b vcm 4.46e-17
cw248 p1b vdd 8.619e-16
cw249 p1b vss 1.88e-16
cw250 p1b xcmfb.rcn 7.45e-17
cw251 p1b xcmfb.rcp 1.369e-16
cw252 p1b xcmfb.ron 7.284e-17
cw253 p1b xcmfb.rop 7.602e-17
cw254 p2 vbcm 2.106e-17
cw255 p2 vca 8.352e-17
cw256 p2 vcm 4.495e-17
cw257 p2 vss 1.565e-15
cw258 p2 xcmfb.rcn 1.079e-16
cw259 p2 xcmfb.rcp 2.595e-17
cw260 p2 xcmfb.ron 7.499e-17
cw261 p2 xcmfb.rop 7.404e-17
cw262 p2b vbcm 7.557e-17
cw263 p2b vca 8.789e-17
cw264 p2b vcm 7.664e-17
cw265 p2b vdd 9.176e-16
cw266 p2b vss 6.527e-16
cw267 p2b xcmfb.rcn 1.188e-16
cw268 p2b xcmfb.rcp 3.466e-17
cw269 p2b xcmfb.ron 6.11e-17
cw270 p2b xcmfb.rop 6.437e-17
cw271 spn spp 1.18e-14
cw272 spn vbcp 3.686e-16
cw273 spn vbp 4.415e-15
cw274 spn vbpf 4.408e-15
cw275 spn vdd 2.049e-14
cw276 spn vss 2.364e-15
cw277 spn xboostp.bp 7.682e-17
cw278 spn xboostp.cmdump 4.785e-17
cw279 spn xboostp.cmfb 5.114e-17
cw280 spn xboostp.cmtailp 1.15e-18
cw281 spn xboostp.cn 5.219e-16
cw282 spn xboostp.cp 4.123e-17
cw283 spn xboostp.foldn 1.78e-16
cw284 spn xboostp.foldp 7.866e-17
cw285 spn xboostp.stack 1.4e-18
cw286 spn xboostp.tail 8.337e-17
cw287 spn xota.tail 4.377e-15
cw288 spp vbcp 6.507e-17
cw289 spp vbp 4.414e-15
cw290 spp vbpf 4.474e-15
cw291 spp vdd 2.015e-14
cw292 spp vss 3.914e-15
cw293 spp xboostp.bp 1.205e-16
cw294 spp xboostp.cmdump 4.97e-17
cw295 spp xboostp.cmfb 5.36e-17
cw296 spp xboostp.cmtailp 1.04e-18
cw297 spp xboostp.cn 9.445e-17
cw298 spp xboostp.cp 4.302e-17
cw299 spp xboostp.foldn 5.761e-17
cw300 spp xboostp.foldp 1.579e-16
cw301 spp xboostp.stack 1.31e-18
cw302 spp xboostp.tail 8.441e-17
cw303 spp xota.tail 4.218e-15
cw304 vbcm vbcn 3.969e-17
cw305 vbcm vbnf 3.752e-16
cw306 vbcm vca 2.088e-15
cw307 vbcm vcm 2.687e-15
cw308 vbcm vdd 1.237e-15
cw309 vbcm vss 2.45e-14
cw310 vbcm xboostn.cmdump 3.609e-17
cw311 vbcm xboostn.cmfb 7.512e-17
cw312 vbcm xboostn.cmtailn 3.259e-17
cw313 vbcm xboostn.cmtailp 3.259e-17
cw314 vbcm xboostn.cn 5.327e-17
cw315 vbcm xboostn.cp 1.075e-16
cw316 vbcm xboostn.foldn 1.285e-15
cw317 vbcm xboostn.foldp 6.136e-16
cw318 vbcm xboostn.srcn 6.568e-17
cw319 vbcm xboostn.srcp 4.902e-17
cw320 vbcm xboostn.stack 1.467e-16
cw321 vbcm xboostn.tail 3.853e-16
cw322 vbcm xcmfb.rcn 8.576e-16
cw323 vbcm xcmfb.rcp 8.577e-16
cw324 vbcm xcmfb.ron 1.479e-15
cw325 vbcm xcmfb.rop 7.88e-16
cw326 vbcn vca 6.668e-17
cw327 vbcn vss 1.495e-15
cw328 vbcn xboostn.cmdump 1.24e-18
cw329 vbcn xboostn.cmfb 2.398e-16
cw330 vbcn xboostn.cmtailn 6.956e-17
cw331 vbcn xboostn.cmtailp 6.091e-17
cw332 vbcn xboostn.cn 1.401e-15
cw333 vbcn xboostn.foldn 3.957e-17
cw334 vbcn xboostn.foldp 4.236e-17
cw335 vbcn xboostn.tail 1.73e-18
cw336 vbcp vss 1.308e-15
cw337 vbcp xboostp.cmdump 1.733e-17
cw338 vbcp xboostp.cmfb 1.768e-16
cw339 vbcp xboostp.cmtailn 6.116e-17
cw340 vbcp xboostp.cmtailp 6.175e-17
cw341 vbcp xboostp.cn 3.601e-15
cw342 vbcp xboostp.cp 1.318e-17
cw343 vbcp xboostp.foldn 3.355e-17
cw344 vbcp xboostp.foldp 3.865e-17
cw345 vbcp xboostp.sinkn 1.67e-18
cw346 vbcp xboostp.sinkp 1.68e-18
cw347 vbcp xboostp.stack 2.2e-18
cw348 vbcp xboostp.tail 1.97e-18
cw349 vbnf vca 4.118e-16
cw350 vbnf vss 4.423e-14
cw351 vbnf xboostn.cmtailn 8.54e-18
cw352 vbnf xboostn.cmtailp 1.076e-17
cw353 vbnf xboostn.cp 6.04e-18
cw354 vbnf xboostn.foldn 1.596e-17
cw355 vbnf xboostn.foldp 1.216e-17
cw356 vbnf xboostn.stack 1.078e-16
cw357 vbp vbpf 2.258e-14
cw358 vbp vdd 1.031e-13
cw359 vbp vss 9.094e-16
cw360 vbp xboostp.cmdump 1.35e-18
cw361 vbp xboostp.cmfb 8.22e-18
cw362 vbp xboostp.cp 2.2e-18
cw363 vbp xota.tail 8.212e-15
cw364 vbpf vdd 1.03e-13
cw365 vbpf vss 9.368e-16
cw366 vbpf xboostp.cmdump 2.59e-18
cw367 vbpf xboostp.cmfb 4.41e-18
cw368 vbpf xboostp.cp 4.5e-18
cw369 vbpf xota.tail 8.188e-15
cw370 vca vcm 1.222e-16
cw371 vca vdd 2.039e-15
cw372 vca vss 3.701e-14
cw373 vca xboostn.cmdump 2.174e-16
cw374 vca xboostn.cmfb 1.01e-15
cw375 vca xboostn.cmtailn 1.235e-16
cw376 vca xboostn.cmtailp 1.235e-16
cw377 vca xboostn.cn 4.867e-17
cw378 vca xboostn.cp 1.997e-16
cw379 vca xboostn.foldn 8.79e-17
cw380 vca xboostn.foldp 8.03e-17
cw381 vca xboostn.srcn 4.552e-16
cw382 vca xboostn.srcp 4.886e-16
cw383 vca xboostn.stack 3.264e-16
cw384 vca xboostn.tail 8.352e-16
cw385 vca xcmfb.rcn 4.461e-15
cw386 vca xcmfb.rcp 4.458e-15
cw387 vca xcmfb.ron 1.299e-15
cw388 vca xcmfb.rop 1.302e-15
cw389 vcm vdd 4.5e-16
cw390 vcm vss 5.403e-16
cw391 vcm xcmfb.ron 4.768e-16
cw392 vcm xcmfb.rop 7.918e-16
cw393 vdd vss 2.627e-14
cw394 vdd xboostn.cmdump 2.011e-15
cw395 vdd xboostn.cmfb 3.2e-15
cw396 vdd xboostn.cmtailn 1.09e-18
cw397 vdd xboostn.cn 3.639e-15
cw398 vdd xboostn.cp 5.51e-15
cw399 vdd xboostn.srcn 2.289e-15
cw400 vdd xboostn.srcp 1.998e-15
cw401 vdd xboostn.stack 2.05e-15
cw402 vdd xboostn.tail 4.339e-15
cw403 vdd xboostp.bp 2.601e-14
cw404 vdd xboostp.cmdump 2.122e-15
cw405 vdd xboostp.cmfb 4.888e-15
cw406 vdd xboostp.cn 6.132e-16
cw407 vdd xboostp.cp 3.662e-15
cw408 vdd xboostp.foldn 4.17e-15
cw409 vdd xboostp.foldp 3.318e-15
cw410 vdd xcmfb.rcn 2.496e-16
cw411 vdd xcmfb.rcp 2.533e-16
cw412 vdd xcmfb.ron 1.975e-16
cw413 vdd xcmfb.rop 2.027e-16
cw414 vdd xota.tail 3.126e-14
cw415 vss xboostn.cmdump 1.287e-15
cw416 vss xboostn.cmfb 2.177e-15
cw417 vss xboostn.cmtailn 1.18e-14
cw418 vss xboostn.cmtailp 2.892e-15
cw419 vss xboostn.cn 4.96e-15
cw420 vss xboostn.cp 2.561e-15
cw421 vss xboostn.foldn 4.092e-15
cw422 vss xboostn.foldp 3.008e-15
cw423 vss xboostn.mid 5.01e-16
cw424 vss xboostn.srcn 2.529e-17
cw425 vss xboostn.srcp 3.849e-17
cw426 vss xboostn.stack 3.18e-14
cw427 vss xboostn.tail 3.251e-15
cw428 vss xboostp.bp 8.708e-16
cw429 vss xboostp.cmdump 1.162e-15
cw430 vss xboostp.cmfb 1.324e-15
cw431 vss xboostp.cmtailn 4.508e-15
cw432 vss xboostp.cmtailp 3.655e-15
cw433 vss xboostp.cn 6.29e-15
cw434 vss xboostp.cp 1.382e-15
cw435 vss xboostp.foldn 2.313e-15
cw436 vss xboostp.foldp 1.391e-15
cw437 vss xboostp.sinkn 4.414e-15
cw438 vss xboostp.sinkp 7.672e-15
cw439 vss xboostp.stack 5.711e-15
cw440 vss xboostp.tail 4.146e-15
cw441 vss xcmfb.rcn 3.219e-15
cw442 vss xcmfb.rcp 3.154e-15
cw443 vss xcmfb.ron 2.297e-15
cw444 vss xcmfb.rop 2.309e-15
cw445 vss ybn 5.402e-16
cw446 vss ybp 6.522e-16
cw447 xboostn.cmdump xboostn.cmfb 1.253e-16
cw448 xboostn.cmdump xboostn.cmtailn 3.312e-16
cw449 xboostn.cmdump xboostn.cmtailp 4.994e-16
cw450 xboostn.cmdump xboostn.cn 5.568e-16
cw451 xboostn.cmdump xboostn.cp 1.153e-15
cw452 xboostn.cmdump xboostn.foldn 3.609e-17
cw453 xboostn.cmdump xboostn.foldp 1.023e-15
cw454 xboostn.cmdump xboostn.mid 4.193e-16
cw455 xboostn.cmdump xboostn.srcn 1.84e-18
cw456 xboostn.cmdump xboostn.srcp 7.357e-17
cw457 xboostn.cmdump xboostn.tail 2.475e-16
cw458 xboostn.cmfb xboostn.cmtailn 1.006e-16
cw459 xboostn.cmfb xboostn.cmtailp 8.735e-17
cw460 xboostn.cmfb xboostn.cn 1.466e-17
cw461 xboostn.cmfb xboostn.cp 2.866e-15
cw462 xboostn.cmfb xboostn.foldn 1.05e-15
cw463 xboostn.cmfb xboostn.foldp 2.053e-16
cw464 xboostn.cmfb xboostn.srcn 1.094e-16
cw465 xboostn.cmfb xboostn.srcp 6.94e-17
cw466 xboostn.cmfb xboostn.tail 2.683e-16
cw467 xboostn.cmtailn xboostn.cmtailp 9.448e-15
cw468 xboostn.cmtailn xboostn.cp 8.317e-16
cw469 xboostn.cmtailn xboostn.foldn 1.1e-16
cw470 xboostn.cmtailn xboostn.foldp 1.2e-16
cw471 xboostn.cmtailn xboostn.stack 3.313e-16
cw472 xboostn.cmtailp xboostn.cn 5.812e-16
cw473 xboostn.cmtailp xboostn.cp 2.246e-16
cw474 xboostn.cmtailp xboostn.foldn 1.279e-16
cw475 xboostn.cmtailp xboostn.foldp 1.144e-16
cw476 xboostn.cmtailp xboostn.mid 5.523e-16
cw477 xboostn.cmtailp xboostn.stack 7.601e-15
cw478 xboostn.cn xboostn.foldn 1.529e-16
cw479 xboostn.cn xboostn.foldp 1.569e-16
cw480 xboostn.cn xboostn.mid 3.716e-16
cw481 xboostn.cn xboostn.srcp 3.39e-17
cw482 xboostn.cn xboostn.tail 4.354e-16
cw483 xboostn.cp xboostn.foldn 1.228e-15
cw484 xboostn.cp xboostn.foldp 2.537e-17
cw485 xboostn.cp xboostn.srcn 2.786e-15
cw486 xboostn.cp xboostn.srcp 1.836e-16
cw487 xboostn.cp xboostn.stack 1.808e-15
cw488 xboostn.cp xboostn.tail 4.887e-16
cw489 xboostn.foldn xboostn.foldp 6.717e-15
cw490 xboostn.foldn xboostn.stack 8.612e-16
cw491 xboostn.foldn xboostn.tail 2.642e-15
cw492 xboostn.foldp xboostn.mid 2.22e-18
cw493 xboostn.foldp xboostn.stack 6.382e-15
cw494 xboostn.foldp xboostn.tail 1.369e-15
cw495 xboostn.srcn xboostn.srcp 2.658e-15
cw496 xboostn.srcn xboostn.tail 7.97e-18
cw497 xboostn.srcp xboostn.tail 3.59e-18
cw498 xboostn.stack xboostn.tail 5.521e-16
cw499 xboostp.bp xboostp.cmdump 1.882e-16
cw500 xboostp.bp xboostp.cmfb 2.79e-16
cw501 xboostp.bp xboostp.cn 8.605e-17
cw502 xboostp.bp xboostp.cp 4.895e-15
cw503 xboostp.bp xboostp.foldn 1.154e-15
cw504 xboostp.bp xboostp.foldp 5.63e-15
cw505 xboostp.cmdump xboostp.cmfb 3.652e-15
cw506 xboostp.cmdump xboostp.cmtailn 3.415e-16
cw507 xboostp.cmdump xboostp.cmtailp 2.994e-15
cw508 xboostp.cmdump xboostp.cn 7.614e-17
cw509 xboostp.cmdump xboostp.cp 9.732e-17
cw510 xboostp.cmdump xboostp.foldn 8.38e-17
cw511 xboostp.cmdump xboostp.foldp 1.158e-16
cw512 xboostp.cmdump xboostp.sinkn 5.718e-17
cw513 xboostp.cmdump xboostp.sinkp 5.782e-17
cw514 xboostp.cmdump xboostp.stack 4.996e-16
cw515 xboostp.cmdump xboostp.tail 6.842e-17
cw516 xboostp.cmfb xboostp.cmtailn 1.633e-16
cw517 xboostp.cmfb xboostp.cmtailp 1.992e-16
cw518 xboostp.cmfb xboostp.cn 8.651e-17
cw519 xboostp.cmfb xboostp.cp 4.109e-15
cw520 xboostp.cmfb xboostp.foldn 3.123e-15
cw521 xboostp.cmfb xboostp.foldp 2.979e-15
cw522 xboostp.cmfb xboostp.sinkn 3.63e-16
cw523 xboostp.cmfb xboostp.sinkp 2.726e-15
cw524 xboostp.cmfb xboostp.stack 7.807e-17
cw525 xboostp.cmfb xboostp.tail 7.108e-17
cw526 xboostp.cmtailn xboostp.cmtailp 4.124e-17
cw527 xboostp.cmtailn xboostp.cn 1.69e-16
cw528 xboostp.cmtailn xboostp.cp 1.987e-17
cw529 xboostp.cmtailn xboostp.foldn 1.074e-16
cw530 xboostp.cmtailn xboostp.foldp 7.854e-17
cw531 xboostp.cmtailn xboostp.sinkn 2.203e-15
cw532 xboostp.cmtailn xboostp.sinkp 8.297e-17
cw533 xboostp.cmtailn xboostp.stack 6.194e-17
cw534 xboostp.cmtailn xboostp.tail 3.105e-15
cw535 xboostp.cmtailp xboostp.cn 1.958e-17
cw536 xboostp.cmtailp xboostp.foldn 1.485e-16
cw537 xboostp.cmtailp xboostp.foldp 8.885e-17
cw538 xboostp.cmtailp xboostp.sinkn 1.166e-16
cw539 xboostp.cmtailp xboostp.sinkp 3.705e-16
cw540 xboostp.cmtailp xboostp.stack 3.007e-15
cw541 xboostp.cmtailp xboostp.tail 9.05e-16
cw542 xboostp.cn xboostp.cp 7.469e-16
cw543 xboostp.cn xboostp.foldn 6.859e-17
cw544 xboostp.cn xboostp.foldp 6.066e-17
cw545 xboostp.cn xboostp.sinkn 9.374e-17
cw546 xboostp.cn xboostp.sinkp 9.266e-17
cw547 xboostp.cn xboostp.stack 2.372e-16
cw548 xboostp.cn xboostp.tail 3.677e-17
cw549 xboostp.cp xboostp.foldn 2.608e-16
cw550 xboostp.cp xboostp.foldp 3.009e-15
cw551 xboostp.cp xboostp.sinkn 1.16e-18
cw552 xboostp.cp xboostp.stack 3.088e-16
cw553 xboostp.foldn xboostp.foldp 5.919e-15
cw554 xboostp.foldn xboostp.sinkn 6.669e-17
cw555 xboostp.foldn xboostp.sinkp 6.637e-17
cw556 xboostp.foldn xboostp.stack 6.662e-17
cw557 xboostp.foldn xboostp.tail 2.105e-15
cw558 xboostp.foldp xboostp.sinkn 6.784e-17
cw559 xboostp.foldp xboostp.sinkp 6.886e-17
cw560 xboostp.foldp xboostp.stack 6.658e-17
cw561 xboostp.foldp xboostp.tail 1.041e-15
cw562 xboostp.sinkn xboostp.sinkp 7.079e-15
cw563 xboostp.sinkn xboostp.stack 5.64e-17
cw564 xboostp.sinkn xboostp.tail 1.06e-16
cw565 xboostp.sinkp xboostp.stack 5.41e-17
cw566 xboostp.sinkp xboostp.tail 1.033e-16
cw567 xboostp.stack xboostp.tail 6.823e-17
cw568 xcmfb.rcn xcmfb.rcp 2.49e-16
cw569 xcmfb.rcn xcmfb.ron 1.368e-15
cw570 xcmfb.rcn xcmfb.rop 2.379e-17
cw571 xcmfb.rcp xcmfb.ron 2.379e-17
cw572 xcmfb.rcp xcmfb.rop 1.351e-15
cw573 xcmfb.ron xcmfb.rop 1.222e-15
cw574 xota.tail ybn 2.588e-14
cw575 xota.tail ybp 2.624e-14
cw576 ybn ybp 3.904e-15
