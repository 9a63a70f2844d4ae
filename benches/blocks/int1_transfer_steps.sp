* int1_transfer steps: written by tools/transfer_steps.py, do not edit
* 32 priming cycles, then 120 points of X, its slope and V2 drawn with seed 7
VXE xe 0 pwl(
+ 0 0
+ 1.4e-07 0
+ 1.41e-07 0
+ 3.353125e-07 0
+ 3.363125e-07 0
+ 5.30625e-07 0
+ 5.31625e-07 0
+ 7.259375e-07 0
+ 7.269375e-07 0
+ 9.2125e-07 0
+ 9.2225e-07 0
+ 1.1165625e-06 0
+ 1.1175625e-06 0
+ 1.311875e-06 0
+ 1.312875e-06 0
+ 1.5071875e-06 0
+ 1.5081875e-06 0
+ 1.7025e-06 0
+ 1.7035e-06 0
+ 1.8978125e-06 0
+ 1.8988125e-06 0
+ 2.093125e-06 0
+ 2.094125e-06 0
+ 2.2884375e-06 0
+ 2.2894375e-06 0
+ 2.48375e-06 0
+ 2.48475e-06 0
+ 2.6790625e-06 0
+ 2.6800625e-06 0
+ 2.874375e-06 0
+ 2.875375e-06 0
+ 3.0696875e-06 0
+ 3.0706875e-06 0
+ 3.265e-06 0
+ 3.266e-06 0
+ 3.4603125e-06 0
+ 3.4613125e-06 0
+ 3.655625e-06 0
+ 3.656625e-06 0
+ 3.8509375e-06 0
+ 3.8519375e-06 0
+ 4.04625e-06 0
+ 4.04725e-06 0
+ 4.2415625e-06 0
+ 4.2425625e-06 0
+ 4.436875e-06 0
+ 4.437875e-06 0
+ 4.6321875e-06 0
+ 4.6331875e-06 0
+ 4.8275e-06 0
+ 4.8285e-06 0
+ 5.0228125e-06 0
+ 5.0238125e-06 0
+ 5.218125e-06 0
+ 5.219125e-06 0
+ 5.4134375e-06 0
+ 5.4144375e-06 0
+ 5.60875e-06 0
+ 5.60975e-06 0
+ 5.8040625e-06 0
+ 5.8050625e-06 0
+ 5.999375e-06 0
+ 6.000375e-06 0
+ 6.1946875e-06 0
+ 6.1956875e-06 0.262739
+ 6.39e-06 0.245931
+ 6.391e-06 0.820134
+ 6.5853125e-06 0.7857
+ 6.5863125e-06 0.555894
+ 6.780625e-06 0.549836
+ 6.781625e-06 -0.565936
+ 6.9759375e-06 -0.544035
+ 6.9769375e-06 -0.358189
+ 7.17125e-06 -0.41375
+ 7.17225e-06 0.759524
+ 7.3665625e-06 0.742891
+ 7.3675625e-06 -0.951383
+ 7.561875e-06 -1.0024
+ 7.562875e-06 0.625566
+ 7.7571875e-06 0.648192
+ 7.7581875e-06 0.559768
+ 7.9525e-06 0.605808
+ 7.9535e-06 -0.0513253
+ 8.1478125e-06 -0.0684775
+ 8.1488125e-06 -0.380597
+ 8.343125e-06 -0.398464
+ 8.344125e-06 -0.447258
+ 8.5384375e-06 -0.441754
+ 8.5394375e-06 -0.460632
+ 8.73375e-06 -0.50032
+ 8.73475e-06 -0.0835828
+ 8.9290625e-06 -0.118764
+ 8.9300625e-06 0.0267886
+ 9.124375e-06 0.0030899
+ 9.125375e-06 0.111422
+ 9.3196875e-06 0.105492
+ 9.3206875e-06 1.03451
+ 9.515e-06 0.976228
+ 9.516e-06 0.559045
+ 9.7103125e-06 0.594246
+ 9.7113125e-06 0.236138
+ 9.905625e-06 0.247149
+ 9.906625e-06 0.998748
+ 1.01009375e-05 0.970849
+ 1.01019375e-05 -0.525456
+ 1.029625e-05 -0.584296
+ 1.029725e-05 -0.706942
+ 1.04915625e-05 -0.670285
+ 1.04925625e-05 0.26344
+ 1.0686875e-05 0.212055
+ 1.0687875e-05 -0.873977
+ 1.08821875e-05 -0.925065
+ 1.08831875e-05 -0.890238
+ 1.10775e-05 -0.941677
+ 1.10785e-05 0.0733183
+ 1.12728125e-05 0.0149952
+ 1.12738125e-05 -0.109845
+ 1.1468125e-05 -0.0532413
+ 1.1469125e-05 0.85833
+ 1.16634375e-05 0.826189
+ 1.16644375e-05 0.278582
+ 1.185875e-05 0.251618
+ 1.185975e-05 -0.00636893
+ 1.20540625e-05 0.0399837
+ 1.20550625e-05 -0.0187229
+ 1.2249375e-05 -0.00201954
+ 1.2250375e-05 -0.472439
+ 1.24446875e-05 -0.516015
+ 1.24456875e-05 -0.969634
+ 1.264e-05 -0.978713
+ 1.2641e-05 -0.655116
+ 1.28353125e-05 -0.601642
+ 1.28363125e-05 0.397023
+ 1.3030625e-05 0.379665
+ 1.3031625e-05 -0.620714
+ 1.32259375e-05 -0.591342
+ 1.32269375e-05 -0.219003
+ 1.342125e-05 -0.275161
+ 1.342225e-05 -1.01617
+ 1.36165625e-05 -0.984506
+ 1.36175625e-05 0.631348
+ 1.3811875e-05 0.669856
+ 1.3812875e-05 -0.724951
+ 1.40071875e-05 -0.679577
+ 1.40081875e-05 -0.482915
+ 1.42025e-05 -0.458652
+ 1.42035e-05 0.774106
+ 1.43978125e-05 0.756101
+ 1.43988125e-05 0.0648952
+ 1.4593125e-05 0.00419726
+ 1.4594125e-05 0.692348
+ 1.47884375e-05 0.694963
+ 1.47894375e-05 0.252663
+ 1.498375e-05 0.288523
+ 1.498475e-05 0.515689
+ 1.51790625e-05 0.472628
+ 1.51800625e-05 -0.792702
+ 1.5374375e-05 -0.825261
+ 1.5375375e-05 0.0785319
+ 1.55696875e-05 0.0835628
+ 1.55706875e-05 -0.0102772
+ 1.5765e-05 0.0243112
+ 1.5766e-05 0.701441
+ 1.59603125e-05 0.756679
+ 1.59613125e-05 -0.238556
+ 1.6155625e-05 -0.290684
+ 1.6156625e-05 0.229198
+ 1.63509375e-05 0.185222
+ 1.63519375e-05 -0.912643
+ 1.654625e-05 -0.870922
+ 1.654725e-05 -0.239764
+ 1.67415625e-05 -0.219634
+ 1.67425625e-05 -0.376904
+ 1.6936875e-05 -0.346126
+ 1.6937875e-05 -0.751255
+ 1.71321875e-05 -0.682063
+ 1.71331875e-05 0.58701
+ 1.73275e-05 0.64818
+ 1.73285e-05 -0.276776
+ 1.75228125e-05 -0.228998
+ 1.75238125e-05 0.928681
+ 1.7718125e-05 0.967279
+ 1.7719125e-05 0.190899
+ 1.79134375e-05 0.176277
+ 1.79144375e-05 0.195427
+ 1.810875e-05 0.215098
+ 1.810975e-05 0.308805
+ 1.83040625e-05 0.264853
+ 1.83050625e-05 0.325918
+ 1.8499375e-05 0.362061
+ 1.8500375e-05 -0.725219
+ 1.86946875e-05 -0.689327
+ 1.86956875e-05 -0.142384
+ 1.889e-05 -0.111561
+ 1.8891e-05 -0.515132
+ 1.90853125e-05 -0.522821
+ 1.90863125e-05 -0.182336
+ 1.9280625e-05 -0.199304
+ 1.9281625e-05 -0.79825
+ 1.94759375e-05 -0.809424
+ 1.94769375e-05 0.98418
+ 1.967125e-05 0.919182
+ 1.967225e-05 -0.605795
+ 1.98665625e-05 -0.557837
+ 1.98675625e-05 0.339125
+ 2.0061875e-05 0.345026
+ 2.0062875e-05 -0.387464
+ 2.02571875e-05 -0.403131
+ 2.02581875e-05 0.74316
+ 2.04525e-05 0.74985
+ 2.04535e-05 0.301383
+ 2.06478125e-05 0.332254
+ 2.06488125e-05 -0.724443
+ 2.0843125e-05 -0.740953
+ 2.0844125e-05 0.655768
+ 2.10384375e-05 0.701821
+ 2.10394375e-05 0.84628
+ 2.123375e-05 0.904704
+ 2.123475e-05 0.819538
+ 2.14290625e-05 0.80386
+ 2.14300625e-05 0.177098
+ 2.1624375e-05 0.126652
+ 2.1625375e-05 -0.736154
+ 2.18196875e-05 -0.699888
+ 2.18206875e-05 -0.66633
+ 2.2015e-05 -0.597671
+ 2.2016e-05 0.892414
+ 2.22103125e-05 0.843385
+ 2.22113125e-05 0.0825388
+ 2.2405625e-05 0.112161
+ 2.2406625e-05 -0.672722
+ 2.26009375e-05 -0.62741
+ 2.26019375e-05 0.724382
+ 2.279625e-05 0.782961
+ 2.279725e-05 0.322305
+ 2.29915625e-05 0.269848
+ 2.29925625e-05 0.181832
+ 2.3186875e-05 0.124978
+ 2.3187875e-05 -0.298154
+ 2.33821875e-05 -0.230201
+ 2.33831875e-05 -0.138239
+ 2.35775e-05 -0.191619
+ 2.35785e-05 -0.487416
+ 2.37728125e-05 -0.532431
+ 2.37738125e-05 -0.931679
+ 2.3968125e-05 -0.921239
+ 2.3969125e-05 0.758024
+ 2.41634375e-05 0.750541
+ 2.41644375e-05 -0.0905755
+ 2.435875e-05 -0.0557001
+ 2.435975e-05 0.127447
+ 2.45540625e-05 0.0843463
+ 2.45550625e-05 -0.398766
+ 2.4749375e-05 -0.341043
+ 2.4750375e-05 0.532056
+ 2.49446875e-05 0.492666
+ 2.49456875e-05 -0.977589
+ 2.514e-05 -0.940106
+ 2.5141e-05 -0.210669
+ 2.53353125e-05 -0.270894
+ 2.53363125e-05 -0.936534
+ 2.5530625e-05 -0.940238
+ 2.5531625e-05 -0.705611
+ 2.57259375e-05 -0.770718
+ 2.57269375e-05 0.953657
+ 2.592125e-05 0.927724
+ 2.592225e-05 0.335046
+ 2.61165625e-05 0.308893
+ 2.61175625e-05 -0.166409
+ 2.6311875e-05 -0.135802
+ 2.6312875e-05 0.0521575
+ 2.65071875e-05 0.0458922
+ 2.65081875e-05 0.791705
+ 2.67025e-05 0.729971
+ 2.67035e-05 -0.363087
+ 2.68978125e-05 -0.294091
+ 2.68988125e-05 0.140165
+ 2.7093125e-05 0.194304
+ 2.7094125e-05 0.324079
+ 2.72884375e-05 0.382066
+ 2.72894375e-05 -0.262821
+ 2.748375e-05 -0.298119
+ 2.748475e-05 0.0492075
+ 2.76790625e-05 0.0344588
+ 2.76800625e-05 0.558863
+ 2.7874375e-05 0.520864
+ 2.7875375e-05 0.857361
+ 2.80696875e-05 0.805117
+ 2.80706875e-05 -0.649319
+ 2.8265e-05 -0.714361
+ 2.8266e-05 0.866492
+ 2.84603125e-05 0.866957
+ 2.84613125e-05 -0.950455
+ 2.8655625e-05 -1.00295
+ 2.8656625e-05 0.539613
+ 2.88509375e-05 0.494528
+ 2.88519375e-05 0.583571
+ 2.904625e-05 0.633779
+ 2.904725e-05 -0.724833
+ 2.92415625e-05 -0.727028
+ 2.92425625e-05 -0.129304
+ 2.9436875e-05 -0.173359
+ 2.9437875e-05 0.61285
+ 2.96321875e-05 0.636509)
VV2D v2d 0 pwl(
+ 0 0
+ 6.1946875e-06 0
+ 6.1956875e-06 -0.291437
+ 6.39e-06 -0.291437
+ 6.391e-06 0.0770772
+ 6.5853125e-06 0.0770772
+ 6.5863125e-06 0.175814
+ 6.780625e-06 0.175814
+ 6.781625e-06 0.00780215
+ 6.9759375e-06 0.00780215
+ 6.9769375e-06 0.13551
+ 7.17125e-06 0.13551
+ 7.17225e-06 -0.164146
+ 7.3665625e-06 -0.164146
+ 7.3675625e-06 -0.180887
+ 7.561875e-06 -0.180887
+ 7.562875e-06 -0.0821238
+ 7.7571875e-06 -0.0821238
+ 7.7581875e-06 -0.192356
+ 7.9525e-06 -0.192356
+ 7.9535e-06 -0.0923631
+ 8.1478125e-06 -0.0923631
+ 8.1488125e-06 0.268874
+ 8.343125e-06 0.268874
+ 8.344125e-06 0.0439996
+ 8.5384375e-06 0.0439996
+ 8.5394375e-06 -0.0959592
+ 8.73375e-06 -0.0959592
+ 8.73475e-06 -0.137085
+ 8.9290625e-06 -0.137085
+ 8.9300625e-06 0.271224
+ 9.124375e-06 0.271224
+ 9.125375e-06 -0.0333131
+ 9.3196875e-06 -0.0333131
+ 9.3206875e-06 0.288237
+ 9.515e-06 0.288237
+ 9.516e-06 0.0093136
+ 9.7103125e-06 0.0093136
+ 9.7113125e-06 0.0126997
+ 9.905625e-06 0.0126997
+ 9.906625e-06 0.237924
+ 1.01009375e-05 0.237924
+ 1.01019375e-05 0.14566
+ 1.029625e-05 0.14566
+ 1.029725e-05 0.0483917
+ 1.04915625e-05 0.0483917
+ 1.04925625e-05 -0.0440103
+ 1.0686875e-05 -0.0440103
+ 1.0687875e-05 0.226913
+ 1.08821875e-05 0.226913
+ 1.08831875e-05 -0.0530123
+ 1.10775e-05 -0.0530123
+ 1.10785e-05 0.253656
+ 1.12728125e-05 0.253656
+ 1.12738125e-05 -0.258771
+ 1.1468125e-05 -0.258771
+ 1.1469125e-05 -0.0420019
+ 1.16634375e-05 -0.0420019
+ 1.16644375e-05 0.0117089
+ 1.185875e-05 0.0117089
+ 1.185975e-05 0.270563
+ 1.20540625e-05 0.270563
+ 1.20550625e-05 -0.1494
+ 1.2249375e-05 -0.1494
+ 1.2250375e-05 0.183623
+ 1.24446875e-05 0.183623
+ 1.24456875e-05 0.105883
+ 1.264e-05 0.105883
+ 1.2641e-05 0.130252
+ 1.28353125e-05 0.130252
+ 1.28363125e-05 0.0777733
+ 1.3030625e-05 0.0777733
+ 1.3031625e-05 0.282936
+ 1.32259375e-05 0.282936
+ 1.32269375e-05 -0.100391
+ 1.342125e-05 -0.100391
+ 1.342225e-05 -0.0610347
+ 1.36165625e-05 -0.0610347
+ 1.36175625e-05 -0.178253
+ 1.3811875e-05 -0.178253
+ 1.3812875e-05 -0.269578
+ 1.40071875e-05 -0.269578
+ 1.40081875e-05 -0.172255
+ 1.42025e-05 -0.172255
+ 1.42035e-05 0.249279
+ 1.43978125e-05 0.249279
+ 1.43988125e-05 0.204101
+ 1.4593125e-05 0.204101
+ 1.4594125e-05 -0.232557
+ 1.47884375e-05 -0.232557
+ 1.47894375e-05 0.0622674
+ 1.498375e-05 0.0622674
+ 1.498475e-05 -0.0124821
+ 1.51790625e-05 -0.0124821
+ 1.51800625e-05 0.0568109
+ 1.5374375e-05 0.0568109
+ 1.5375375e-05 0.095565
+ 1.55696875e-05 0.095565
+ 1.55706875e-05 -0.116004
+ 1.5765e-05 -0.116004
+ 1.5766e-05 0.276811
+ 1.59603125e-05 0.276811
+ 1.59613125e-05 -0.020496
+ 1.6155625e-05 -0.020496
+ 1.6156625e-05 0.0768605
+ 1.63509375e-05 0.0768605
+ 1.63519375e-05 0.0811357
+ 1.654625e-05 0.0811357
+ 1.654725e-05 -0.189666
+ 1.67415625e-05 -0.189666
+ 1.67425625e-05 -0.262881
+ 1.6936875e-05 -0.262881
+ 1.6937875e-05 -0.0530899
+ 1.71321875e-05 -0.0530899
+ 1.71331875e-05 0.158418
+ 1.73275e-05 0.158418
+ 1.73285e-05 0.189133
+ 1.75228125e-05 0.189133
+ 1.75238125e-05 0.137994
+ 1.7718125e-05 0.137994
+ 1.7719125e-05 -0.232077
+ 1.79134375e-05 -0.232077
+ 1.79144375e-05 0.248013
+ 1.810875e-05 0.248013
+ 1.810975e-05 0.181222
+ 1.83040625e-05 0.181222
+ 1.83050625e-05 0.226615
+ 1.8499375e-05 0.226615
+ 1.8500375e-05 0.0139825
+ 1.86946875e-05 0.0139825
+ 1.86956875e-05 0.249381
+ 1.889e-05 0.249381
+ 1.8891e-05 -0.272009
+ 1.90853125e-05 -0.272009
+ 1.90863125e-05 -0.281827
+ 1.9280625e-05 -0.281827
+ 1.9281625e-05 -0.287871
+ 1.94759375e-05 -0.287871
+ 1.94769375e-05 -0.148339
+ 1.967125e-05 -0.148339
+ 1.967225e-05 -0.150858
+ 1.98665625e-05 -0.150858
+ 1.98675625e-05 -0.187498
+ 2.0061875e-05 -0.187498
+ 2.0062875e-05 0.0402335
+ 2.02571875e-05 0.0402335
+ 2.02581875e-05 -0.276608
+ 2.04525e-05 -0.276608
+ 2.04535e-05 0.0542327
+ 2.06478125e-05 0.0542327
+ 2.06488125e-05 -0.200393
+ 2.0843125e-05 -0.200393
+ 2.0844125e-05 0.106724
+ 2.10384375e-05 0.106724
+ 2.10394375e-05 -0.287355
+ 2.123375e-05 -0.287355
+ 2.123475e-05 -0.113658
+ 2.14290625e-05 -0.113658
+ 2.14300625e-05 0.263005
+ 2.1624375e-05 0.263005
+ 2.1625375e-05 0.0230378
+ 2.18196875e-05 0.0230378
+ 2.18206875e-05 0.186952
+ 2.2015e-05 0.186952
+ 2.2016e-05 0.0948156
+ 2.22103125e-05 0.0948156
+ 2.22113125e-05 0.0664505
+ 2.2405625e-05 0.0664505
+ 2.2406625e-05 -0.185248
+ 2.26009375e-05 -0.185248
+ 2.26019375e-05 0.0446368
+ 2.279625e-05 0.0446368
+ 2.279725e-05 -0.276188
+ 2.29915625e-05 -0.276188
+ 2.29925625e-05 0.180999
+ 2.3186875e-05 0.180999
+ 2.3187875e-05 0.276043
+ 2.33821875e-05 0.276043
+ 2.33831875e-05 0.212405
+ 2.35775e-05 0.212405
+ 2.35785e-05 -0.269574
+ 2.37728125e-05 -0.269574
+ 2.37738125e-05 -0.0968039
+ 2.3968125e-05 -0.0968039
+ 2.3969125e-05 -0.109198
+ 2.41634375e-05 -0.109198
+ 2.41644375e-05 -0.23237
+ 2.435875e-05 -0.23237
+ 2.435975e-05 0.0759671
+ 2.45540625e-05 0.0759671
+ 2.45550625e-05 0.178475
+ 2.4749375e-05 0.178475
+ 2.4750375e-05 -0.111767
+ 2.49446875e-05 -0.111767
+ 2.49456875e-05 0.217686
+ 2.514e-05 0.217686
+ 2.5141e-05 0.178276
+ 2.53353125e-05 0.178276
+ 2.53363125e-05 -0.222517
+ 2.5530625e-05 -0.222517
+ 2.5531625e-05 0.160115
+ 2.57259375e-05 0.160115
+ 2.57269375e-05 0.229572
+ 2.592125e-05 0.229572
+ 2.592225e-05 -0.18163
+ 2.61165625e-05 -0.18163
+ 2.61175625e-05 0.0441847
+ 2.6311875e-05 0.0441847
+ 2.6312875e-05 0.08325
+ 2.65071875e-05 0.08325
+ 2.65081875e-05 0.0656006
+ 2.67025e-05 0.0656006
+ 2.67035e-05 -0.242253
+ 2.68978125e-05 -0.242253
+ 2.68988125e-05 0.0967149
+ 2.7093125e-05 0.0967149
+ 2.7094125e-05 0.0791728
+ 2.72884375e-05 0.0791728
+ 2.72894375e-05 0.194331
+ 2.748375e-05 0.194331
+ 2.748475e-05 0.182108
+ 2.76790625e-05 0.182108
+ 2.76800625e-05 -0.103699
+ 2.7874375e-05 -0.103699
+ 2.7875375e-05 0.133228
+ 2.80696875e-05 0.133228
+ 2.80706875e-05 0.220364
+ 2.8265e-05 0.220364
+ 2.8266e-05 0.235769
+ 2.84603125e-05 0.235769
+ 2.84613125e-05 -0.203093
+ 2.8655625e-05 -0.203093
+ 2.8656625e-05 -0.283979
+ 2.88509375e-05 -0.283979
+ 2.88519375e-05 0.0904845
+ 2.904625e-05 0.0904845
+ 2.904725e-05 -0.171194
+ 2.92415625e-05 -0.171194
+ 2.92425625e-05 0.0382258
+ 2.9436875e-05 0.0382258
+ 2.9437875e-05 0.266883)
VDP dps 0 pwl(
+ 0 0
+ 1.8556625e-06 0
+ 1.8559625e-06 {vdd}
+ 1.9469625e-06 {vdd}
+ 1.9472625e-06 0
+ 2.2462875e-06 0
+ 2.2465875e-06 {vdd}
+ 2.3375875e-06 {vdd}
+ 2.3378875e-06 0
+ 2.6369125e-06 0
+ 2.6372125e-06 {vdd}
+ 2.7282125e-06 {vdd}
+ 2.7285125e-06 0
+ 3.0275375e-06 0
+ 3.0278375e-06 {vdd}
+ 3.1188375e-06 {vdd}
+ 3.1191375e-06 0
+ 3.4181625e-06 0
+ 3.4184625e-06 {vdd}
+ 3.5094625e-06 {vdd}
+ 3.5097625e-06 0
+ 3.8087875e-06 0
+ 3.8090875e-06 {vdd}
+ 3.9000875e-06 {vdd}
+ 3.9003875e-06 0
+ 4.1994125e-06 0
+ 4.1997125e-06 {vdd}
+ 4.2907125e-06 {vdd}
+ 4.2910125e-06 0
+ 4.5900375e-06 0
+ 4.5903375e-06 {vdd}
+ 4.6813375e-06 {vdd}
+ 4.6816375e-06 0
+ 4.9806625e-06 0
+ 4.9809625e-06 {vdd}
+ 5.0719625e-06 {vdd}
+ 5.0722625e-06 0
+ 5.3712875e-06 0
+ 5.3715875e-06 {vdd}
+ 5.4625875e-06 {vdd}
+ 5.4628875e-06 0
+ 5.7619125e-06 0
+ 5.7622125e-06 {vdd}
+ 5.8532125e-06 {vdd}
+ 5.8535125e-06 0
+ 6.1525375e-06 0
+ 6.1528375e-06 {vdd}
+ 6.2438375e-06 {vdd}
+ 6.2441375e-06 0
+ 6.34785e-06 0
+ 6.34815e-06 {vdd}
+ 6.43915e-06 {vdd}
+ 6.43945e-06 0
+ 6.5431625e-06 0
+ 6.5434625e-06 {vdd}
+ 6.6344625e-06 {vdd}
+ 6.6347625e-06 0
+ 6.9337875e-06 0
+ 6.9340875e-06 {vdd}
+ 7.0250875e-06 {vdd}
+ 7.0253875e-06 0
+ 7.3244125e-06 0
+ 7.3247125e-06 {vdd}
+ 7.4157125e-06 {vdd}
+ 7.4160125e-06 0
+ 7.7150375e-06 0
+ 7.7153375e-06 {vdd}
+ 7.8063375e-06 {vdd}
+ 7.8066375e-06 0
+ 8.1056625e-06 0
+ 8.1059625e-06 {vdd}
+ 8.1969625e-06 {vdd}
+ 8.1972625e-06 0
+ 8.6916e-06 0
+ 8.6919e-06 {vdd}
+ 8.7829e-06 {vdd}
+ 8.7832e-06 0
+ 9.082225e-06 0
+ 9.082525e-06 {vdd}
+ 9.173525e-06 {vdd}
+ 9.173825e-06 0
+ 9.47285e-06 0
+ 9.47315e-06 {vdd}
+ 9.56415e-06 {vdd}
+ 9.56445e-06 0
+ 9.6681625e-06 0
+ 9.6684625e-06 {vdd}
+ 9.7594625e-06 {vdd}
+ 9.7597625e-06 0
+ 9.863475e-06 0
+ 9.863775e-06 {vdd}
+ 9.954775e-06 {vdd}
+ 9.955075e-06 0
+ 1.00587875e-05 0
+ 1.00590875e-05 {vdd}
+ 1.01500875e-05 {vdd}
+ 1.01503875e-05 0
+ 1.0644725e-05 0
+ 1.0645025e-05 {vdd}
+ 1.0736025e-05 {vdd}
+ 1.0736325e-05 0
+ 1.1425975e-05 0
+ 1.1426275e-05 {vdd}
+ 1.1517275e-05 {vdd}
+ 1.1517575e-05 0
+ 1.18166e-05 0
+ 1.18169e-05 {vdd}
+ 1.19079e-05 {vdd}
+ 1.19082e-05 0
+ 1.20119125e-05 0
+ 1.20122125e-05 {vdd}
+ 1.21032125e-05 {vdd}
+ 1.21035125e-05 0
+ 1.27931625e-05 0
+ 1.27934625e-05 {vdd}
+ 1.28844625e-05 {vdd}
+ 1.28847625e-05 0
+ 1.33791e-05 0
+ 1.33794e-05 {vdd}
+ 1.34704e-05 {vdd}
+ 1.34707e-05 0
+ 1.3769725e-05 0
+ 1.3770025e-05 {vdd}
+ 1.3861025e-05 {vdd}
+ 1.3861325e-05 0
+ 1.43556625e-05 0
+ 1.43559625e-05 {vdd}
+ 1.44469625e-05 {vdd}
+ 1.44472625e-05 0
+ 1.47462875e-05 0
+ 1.47465875e-05 {vdd}
+ 1.48375875e-05 {vdd}
+ 1.48378875e-05 0
+ 1.49416e-05 0
+ 1.49419e-05 {vdd}
+ 1.50329e-05 {vdd}
+ 1.50332e-05 0
+ 1.51369125e-05 0
+ 1.51372125e-05 {vdd}
+ 1.52282125e-05 {vdd}
+ 1.52285125e-05 0
+ 1.572285e-05 0
+ 1.572315e-05 {vdd}
+ 1.581415e-05 {vdd}
+ 1.581445e-05 0
+ 1.59181625e-05 0
+ 1.59184625e-05 {vdd}
+ 1.60094625e-05 {vdd}
+ 1.60097625e-05 0
+ 1.63087875e-05 0
+ 1.63090875e-05 {vdd}
+ 1.64000875e-05 {vdd}
+ 1.64003875e-05 0
+ 1.70900375e-05 0
+ 1.70903375e-05 {vdd}
+ 1.71813375e-05 {vdd}
+ 1.71816375e-05 0
+ 1.74806625e-05 0
+ 1.74809625e-05 {vdd}
+ 1.75719625e-05 {vdd}
+ 1.75722625e-05 0
+ 1.7675975e-05 0
+ 1.7676275e-05 {vdd}
+ 1.7767275e-05 {vdd}
+ 1.7767575e-05 0
+ 1.80666e-05 0
+ 1.80669e-05 {vdd}
+ 1.81579e-05 {vdd}
+ 1.81582e-05 0
+ 1.82619125e-05 0
+ 1.82622125e-05 {vdd}
+ 1.83532125e-05 {vdd}
+ 1.83535125e-05 0
+ 1.884785e-05 0
+ 1.884815e-05 {vdd}
+ 1.893915e-05 {vdd}
+ 1.893945e-05 0
+ 1.9238475e-05 0
+ 1.9238775e-05 {vdd}
+ 1.9329775e-05 {vdd}
+ 1.9330075e-05 0
+ 1.96291e-05 0
+ 1.96294e-05 {vdd}
+ 1.97204e-05 {vdd}
+ 1.97207e-05 0
+ 2.02150375e-05 0
+ 2.02153375e-05 {vdd}
+ 2.03063375e-05 {vdd}
+ 2.03066375e-05 0
+ 2.041035e-05 0
+ 2.041065e-05 {vdd}
+ 2.050165e-05 {vdd}
+ 2.050195e-05 0
+ 2.09962875e-05 0
+ 2.09965875e-05 {vdd}
+ 2.10875875e-05 {vdd}
+ 2.10878875e-05 0
+ 2.11916e-05 0
+ 2.11919e-05 {vdd}
+ 2.12829e-05 {vdd}
+ 2.12832e-05 0
+ 2.13869125e-05 0
+ 2.13872125e-05 {vdd}
+ 2.14782125e-05 {vdd}
+ 2.14785125e-05 0
+ 2.1582225e-05 0
+ 2.1582525e-05 {vdd}
+ 2.1673525e-05 {vdd}
+ 2.1673825e-05 0
+ 2.21681625e-05 0
+ 2.21684625e-05 {vdd}
+ 2.22594625e-05 {vdd}
+ 2.22597625e-05 0
+ 2.2363475e-05 0
+ 2.2363775e-05 {vdd}
+ 2.2454775e-05 {vdd}
+ 2.2455075e-05 0
+ 2.27541e-05 0
+ 2.27544e-05 {vdd}
+ 2.28454e-05 {vdd}
+ 2.28457e-05 0
+ 2.3144725e-05 0
+ 2.3145025e-05 {vdd}
+ 2.3236025e-05 {vdd}
+ 2.3236325e-05 0
+ 2.353535e-05 0
+ 2.353565e-05 {vdd}
+ 2.362665e-05 {vdd}
+ 2.362695e-05 0
+ 2.41212875e-05 0
+ 2.41215875e-05 {vdd}
+ 2.42125875e-05 {vdd}
+ 2.42128875e-05 0
+ 2.45119125e-05 0
+ 2.45122125e-05 {vdd}
+ 2.46032125e-05 {vdd}
+ 2.46035125e-05 0
+ 2.49025375e-05 0
+ 2.49028375e-05 {vdd}
+ 2.49938375e-05 {vdd}
+ 2.49941375e-05 0
+ 2.58791e-05 0
+ 2.58794e-05 {vdd}
+ 2.59704e-05 {vdd}
+ 2.59707e-05 0
+ 2.60744125e-05 0
+ 2.60747125e-05 {vdd}
+ 2.61657125e-05 {vdd}
+ 2.61660125e-05 0
+ 2.64650375e-05 0
+ 2.64653375e-05 {vdd}
+ 2.65563375e-05 {vdd}
+ 2.65566375e-05 0
+ 2.666035e-05 0
+ 2.666065e-05 {vdd}
+ 2.675165e-05 {vdd}
+ 2.675195e-05 0
+ 2.7050975e-05 0
+ 2.7051275e-05 {vdd}
+ 2.7142275e-05 {vdd}
+ 2.7142575e-05 0
+ 2.74416e-05 0
+ 2.74419e-05 {vdd}
+ 2.75329e-05 {vdd}
+ 2.75332e-05 0
+ 2.7832225e-05 0
+ 2.7832525e-05 {vdd}
+ 2.7923525e-05 {vdd}
+ 2.7923825e-05 0
+ 2.80275375e-05 0
+ 2.80278375e-05 {vdd}
+ 2.81188375e-05 {vdd}
+ 2.81191375e-05 0
+ 2.84181625e-05 0
+ 2.84184625e-05 {vdd}
+ 2.85094625e-05 {vdd}
+ 2.85097625e-05 0
+ 2.88087875e-05 0
+ 2.88090875e-05 {vdd}
+ 2.89000875e-05 {vdd}
+ 2.89003875e-05 0
+ 2.90041e-05 0
+ 2.90044e-05 {vdd}
+ 2.90954e-05 {vdd}
+ 2.90957e-05 0
+ 2.95900375e-05 0
+ 2.95903375e-05 {vdd}
+ 2.96813375e-05 {vdd}
+ 2.96816375e-05 0)
VDPB dpbs 0 pwl(
+ 0 {vdd}
+ 1.8556625e-06 {vdd}
+ 1.8559625e-06 0
+ 1.9469625e-06 0
+ 1.9472625e-06 {vdd}
+ 2.2462875e-06 {vdd}
+ 2.2465875e-06 0
+ 2.3375875e-06 0
+ 2.3378875e-06 {vdd}
+ 2.6369125e-06 {vdd}
+ 2.6372125e-06 0
+ 2.7282125e-06 0
+ 2.7285125e-06 {vdd}
+ 3.0275375e-06 {vdd}
+ 3.0278375e-06 0
+ 3.1188375e-06 0
+ 3.1191375e-06 {vdd}
+ 3.4181625e-06 {vdd}
+ 3.4184625e-06 0
+ 3.5094625e-06 0
+ 3.5097625e-06 {vdd}
+ 3.8087875e-06 {vdd}
+ 3.8090875e-06 0
+ 3.9000875e-06 0
+ 3.9003875e-06 {vdd}
+ 4.1994125e-06 {vdd}
+ 4.1997125e-06 0
+ 4.2907125e-06 0
+ 4.2910125e-06 {vdd}
+ 4.5900375e-06 {vdd}
+ 4.5903375e-06 0
+ 4.6813375e-06 0
+ 4.6816375e-06 {vdd}
+ 4.9806625e-06 {vdd}
+ 4.9809625e-06 0
+ 5.0719625e-06 0
+ 5.0722625e-06 {vdd}
+ 5.3712875e-06 {vdd}
+ 5.3715875e-06 0
+ 5.4625875e-06 0
+ 5.4628875e-06 {vdd}
+ 5.7619125e-06 {vdd}
+ 5.7622125e-06 0
+ 5.8532125e-06 0
+ 5.8535125e-06 {vdd}
+ 6.1525375e-06 {vdd}
+ 6.1528375e-06 0
+ 6.2438375e-06 0
+ 6.2441375e-06 {vdd}
+ 6.34785e-06 {vdd}
+ 6.34815e-06 0
+ 6.43915e-06 0
+ 6.43945e-06 {vdd}
+ 6.5431625e-06 {vdd}
+ 6.5434625e-06 0
+ 6.6344625e-06 0
+ 6.6347625e-06 {vdd}
+ 6.9337875e-06 {vdd}
+ 6.9340875e-06 0
+ 7.0250875e-06 0
+ 7.0253875e-06 {vdd}
+ 7.3244125e-06 {vdd}
+ 7.3247125e-06 0
+ 7.4157125e-06 0
+ 7.4160125e-06 {vdd}
+ 7.7150375e-06 {vdd}
+ 7.7153375e-06 0
+ 7.8063375e-06 0
+ 7.8066375e-06 {vdd}
+ 8.1056625e-06 {vdd}
+ 8.1059625e-06 0
+ 8.1969625e-06 0
+ 8.1972625e-06 {vdd}
+ 8.6916e-06 {vdd}
+ 8.6919e-06 0
+ 8.7829e-06 0
+ 8.7832e-06 {vdd}
+ 9.082225e-06 {vdd}
+ 9.082525e-06 0
+ 9.173525e-06 0
+ 9.173825e-06 {vdd}
+ 9.47285e-06 {vdd}
+ 9.47315e-06 0
+ 9.56415e-06 0
+ 9.56445e-06 {vdd}
+ 9.6681625e-06 {vdd}
+ 9.6684625e-06 0
+ 9.7594625e-06 0
+ 9.7597625e-06 {vdd}
+ 9.863475e-06 {vdd}
+ 9.863775e-06 0
+ 9.954775e-06 0
+ 9.955075e-06 {vdd}
+ 1.00587875e-05 {vdd}
+ 1.00590875e-05 0
+ 1.01500875e-05 0
+ 1.01503875e-05 {vdd}
+ 1.0644725e-05 {vdd}
+ 1.0645025e-05 0
+ 1.0736025e-05 0
+ 1.0736325e-05 {vdd}
+ 1.1425975e-05 {vdd}
+ 1.1426275e-05 0
+ 1.1517275e-05 0
+ 1.1517575e-05 {vdd}
+ 1.18166e-05 {vdd}
+ 1.18169e-05 0
+ 1.19079e-05 0
+ 1.19082e-05 {vdd}
+ 1.20119125e-05 {vdd}
+ 1.20122125e-05 0
+ 1.21032125e-05 0
+ 1.21035125e-05 {vdd}
+ 1.27931625e-05 {vdd}
+ 1.27934625e-05 0
+ 1.28844625e-05 0
+ 1.28847625e-05 {vdd}
+ 1.33791e-05 {vdd}
+ 1.33794e-05 0
+ 1.34704e-05 0
+ 1.34707e-05 {vdd}
+ 1.3769725e-05 {vdd}
+ 1.3770025e-05 0
+ 1.3861025e-05 0
+ 1.3861325e-05 {vdd}
+ 1.43556625e-05 {vdd}
+ 1.43559625e-05 0
+ 1.44469625e-05 0
+ 1.44472625e-05 {vdd}
+ 1.47462875e-05 {vdd}
+ 1.47465875e-05 0
+ 1.48375875e-05 0
+ 1.48378875e-05 {vdd}
+ 1.49416e-05 {vdd}
+ 1.49419e-05 0
+ 1.50329e-05 0
+ 1.50332e-05 {vdd}
+ 1.51369125e-05 {vdd}
+ 1.51372125e-05 0
+ 1.52282125e-05 0
+ 1.52285125e-05 {vdd}
+ 1.572285e-05 {vdd}
+ 1.572315e-05 0
+ 1.581415e-05 0
+ 1.581445e-05 {vdd}
+ 1.59181625e-05 {vdd}
+ 1.59184625e-05 0
+ 1.60094625e-05 0
+ 1.60097625e-05 {vdd}
+ 1.63087875e-05 {vdd}
+ 1.63090875e-05 0
+ 1.64000875e-05 0
+ 1.64003875e-05 {vdd}
+ 1.70900375e-05 {vdd}
+ 1.70903375e-05 0
+ 1.71813375e-05 0
+ 1.71816375e-05 {vdd}
+ 1.74806625e-05 {vdd}
+ 1.74809625e-05 0
+ 1.75719625e-05 0
+ 1.75722625e-05 {vdd}
+ 1.7675975e-05 {vdd}
+ 1.7676275e-05 0
+ 1.7767275e-05 0
+ 1.7767575e-05 {vdd}
+ 1.80666e-05 {vdd}
+ 1.80669e-05 0
+ 1.81579e-05 0
+ 1.81582e-05 {vdd}
+ 1.82619125e-05 {vdd}
+ 1.82622125e-05 0
+ 1.83532125e-05 0
+ 1.83535125e-05 {vdd}
+ 1.884785e-05 {vdd}
+ 1.884815e-05 0
+ 1.893915e-05 0
+ 1.893945e-05 {vdd}
+ 1.9238475e-05 {vdd}
+ 1.9238775e-05 0
+ 1.9329775e-05 0
+ 1.9330075e-05 {vdd}
+ 1.96291e-05 {vdd}
+ 1.96294e-05 0
+ 1.97204e-05 0
+ 1.97207e-05 {vdd}
+ 2.02150375e-05 {vdd}
+ 2.02153375e-05 0
+ 2.03063375e-05 0
+ 2.03066375e-05 {vdd}
+ 2.041035e-05 {vdd}
+ 2.041065e-05 0
+ 2.050165e-05 0
+ 2.050195e-05 {vdd}
+ 2.09962875e-05 {vdd}
+ 2.09965875e-05 0
+ 2.10875875e-05 0
+ 2.10878875e-05 {vdd}
+ 2.11916e-05 {vdd}
+ 2.11919e-05 0
+ 2.12829e-05 0
+ 2.12832e-05 {vdd}
+ 2.13869125e-05 {vdd}
+ 2.13872125e-05 0
+ 2.14782125e-05 0
+ 2.14785125e-05 {vdd}
+ 2.1582225e-05 {vdd}
+ 2.1582525e-05 0
+ 2.1673525e-05 0
+ 2.1673825e-05 {vdd}
+ 2.21681625e-05 {vdd}
+ 2.21684625e-05 0
+ 2.22594625e-05 0
+ 2.22597625e-05 {vdd}
+ 2.2363475e-05 {vdd}
+ 2.2363775e-05 0
+ 2.2454775e-05 0
+ 2.2455075e-05 {vdd}
+ 2.27541e-05 {vdd}
+ 2.27544e-05 0
+ 2.28454e-05 0
+ 2.28457e-05 {vdd}
+ 2.3144725e-05 {vdd}
+ 2.3145025e-05 0
+ 2.3236025e-05 0
+ 2.3236325e-05 {vdd}
+ 2.353535e-05 {vdd}
+ 2.353565e-05 0
+ 2.362665e-05 0
+ 2.362695e-05 {vdd}
+ 2.41212875e-05 {vdd}
+ 2.41215875e-05 0
+ 2.42125875e-05 0
+ 2.42128875e-05 {vdd}
+ 2.45119125e-05 {vdd}
+ 2.45122125e-05 0
+ 2.46032125e-05 0
+ 2.46035125e-05 {vdd}
+ 2.49025375e-05 {vdd}
+ 2.49028375e-05 0
+ 2.49938375e-05 0
+ 2.49941375e-05 {vdd}
+ 2.58791e-05 {vdd}
+ 2.58794e-05 0
+ 2.59704e-05 0
+ 2.59707e-05 {vdd}
+ 2.60744125e-05 {vdd}
+ 2.60747125e-05 0
+ 2.61657125e-05 0
+ 2.61660125e-05 {vdd}
+ 2.64650375e-05 {vdd}
+ 2.64653375e-05 0
+ 2.65563375e-05 0
+ 2.65566375e-05 {vdd}
+ 2.666035e-05 {vdd}
+ 2.666065e-05 0
+ 2.675165e-05 0
+ 2.675195e-05 {vdd}
+ 2.7050975e-05 {vdd}
+ 2.7051275e-05 0
+ 2.7142275e-05 0
+ 2.7142575e-05 {vdd}
+ 2.74416e-05 {vdd}
+ 2.74419e-05 0
+ 2.75329e-05 0
+ 2.75332e-05 {vdd}
+ 2.7832225e-05 {vdd}
+ 2.7832525e-05 0
+ 2.7923525e-05 0
+ 2.7923825e-05 {vdd}
+ 2.80275375e-05 {vdd}
+ 2.80278375e-05 0
+ 2.81188375e-05 0
+ 2.81191375e-05 {vdd}
+ 2.84181625e-05 {vdd}
+ 2.84184625e-05 0
+ 2.85094625e-05 0
+ 2.85097625e-05 {vdd}
+ 2.88087875e-05 {vdd}
+ 2.88090875e-05 0
+ 2.89000875e-05 0
+ 2.89003875e-05 {vdd}
+ 2.90041e-05 {vdd}
+ 2.90044e-05 0
+ 2.90954e-05 0
+ 2.90957e-05 {vdd}
+ 2.95900375e-05 {vdd}
+ 2.95903375e-05 0
+ 2.96813375e-05 0
+ 2.96816375e-05 {vdd})
VDN dns 0 pwl(
+ 0 0
+ 1.66035e-06 0
+ 1.66065e-06 {vdd}
+ 1.75165e-06 {vdd}
+ 1.75195e-06 0
+ 2.050975e-06 0
+ 2.051275e-06 {vdd}
+ 2.142275e-06 {vdd}
+ 2.142575e-06 0
+ 2.4416e-06 0
+ 2.4419e-06 {vdd}
+ 2.5329e-06 {vdd}
+ 2.5332e-06 0
+ 2.832225e-06 0
+ 2.832525e-06 {vdd}
+ 2.923525e-06 {vdd}
+ 2.923825e-06 0
+ 3.22285e-06 0
+ 3.22315e-06 {vdd}
+ 3.31415e-06 {vdd}
+ 3.31445e-06 0
+ 3.613475e-06 0
+ 3.613775e-06 {vdd}
+ 3.704775e-06 {vdd}
+ 3.705075e-06 0
+ 4.0041e-06 0
+ 4.0044e-06 {vdd}
+ 4.0954e-06 {vdd}
+ 4.0957e-06 0
+ 4.394725e-06 0
+ 4.395025e-06 {vdd}
+ 4.486025e-06 {vdd}
+ 4.486325e-06 0
+ 4.78535e-06 0
+ 4.78565e-06 {vdd}
+ 4.87665e-06 {vdd}
+ 4.87695e-06 0
+ 5.175975e-06 0
+ 5.176275e-06 {vdd}
+ 5.267275e-06 {vdd}
+ 5.267575e-06 0
+ 5.5666e-06 0
+ 5.5669e-06 {vdd}
+ 5.6579e-06 {vdd}
+ 5.6582e-06 0
+ 5.957225e-06 0
+ 5.957525e-06 {vdd}
+ 6.048525e-06 {vdd}
+ 6.048825e-06 0
+ 6.738475e-06 0
+ 6.738775e-06 {vdd}
+ 6.829775e-06 {vdd}
+ 6.830075e-06 0
+ 7.1291e-06 0
+ 7.1294e-06 {vdd}
+ 7.2204e-06 {vdd}
+ 7.2207e-06 0
+ 7.519725e-06 0
+ 7.520025e-06 {vdd}
+ 7.611025e-06 {vdd}
+ 7.611325e-06 0
+ 7.91035e-06 0
+ 7.91065e-06 {vdd}
+ 8.00165e-06 {vdd}
+ 8.00195e-06 0
+ 8.300975e-06 0
+ 8.301275e-06 {vdd}
+ 8.392275e-06 {vdd}
+ 8.392575e-06 0
+ 8.4962875e-06 0
+ 8.4965875e-06 {vdd}
+ 8.5875875e-06 {vdd}
+ 8.5878875e-06 0
+ 8.8869125e-06 0
+ 8.8872125e-06 {vdd}
+ 8.9782125e-06 {vdd}
+ 8.9785125e-06 0
+ 9.2775375e-06 0
+ 9.2778375e-06 {vdd}
+ 9.3688375e-06 {vdd}
+ 9.3691375e-06 0
+ 1.02541e-05 0
+ 1.02544e-05 {vdd}
+ 1.03454e-05 {vdd}
+ 1.03457e-05 0
+ 1.04494125e-05 0
+ 1.04497125e-05 {vdd}
+ 1.05407125e-05 {vdd}
+ 1.05410125e-05 0
+ 1.08400375e-05 0
+ 1.08403375e-05 {vdd}
+ 1.09313375e-05 {vdd}
+ 1.09316375e-05 0
+ 1.103535e-05 0
+ 1.103565e-05 {vdd}
+ 1.112665e-05 {vdd}
+ 1.112695e-05 0
+ 1.12306625e-05 0
+ 1.12309625e-05 {vdd}
+ 1.13219625e-05 {vdd}
+ 1.13222625e-05 0
+ 1.16212875e-05 0
+ 1.16215875e-05 {vdd}
+ 1.17125875e-05 {vdd}
+ 1.17128875e-05 0
+ 1.2207225e-05 0
+ 1.2207525e-05 {vdd}
+ 1.2298525e-05 {vdd}
+ 1.2298825e-05 0
+ 1.24025375e-05 0
+ 1.24028375e-05 {vdd}
+ 1.24938375e-05 {vdd}
+ 1.24941375e-05 0
+ 1.259785e-05 0
+ 1.259815e-05 {vdd}
+ 1.268915e-05 {vdd}
+ 1.268945e-05 0
+ 1.2988475e-05 0
+ 1.2988775e-05 {vdd}
+ 1.3079775e-05 {vdd}
+ 1.3080075e-05 0
+ 1.31837875e-05 0
+ 1.31840875e-05 {vdd}
+ 1.32750875e-05 {vdd}
+ 1.32753875e-05 0
+ 1.35744125e-05 0
+ 1.35747125e-05 {vdd}
+ 1.36657125e-05 {vdd}
+ 1.36660125e-05 0
+ 1.39650375e-05 0
+ 1.39653375e-05 {vdd}
+ 1.40563375e-05 {vdd}
+ 1.40566375e-05 0
+ 1.416035e-05 0
+ 1.416065e-05 {vdd}
+ 1.425165e-05 {vdd}
+ 1.425195e-05 0
+ 1.4550975e-05 0
+ 1.4551275e-05 {vdd}
+ 1.4642275e-05 {vdd}
+ 1.4642575e-05 0
+ 1.5332225e-05 0
+ 1.5332525e-05 {vdd}
+ 1.5423525e-05 {vdd}
+ 1.5423825e-05 0
+ 1.55275375e-05 0
+ 1.55278375e-05 {vdd}
+ 1.56188375e-05 {vdd}
+ 1.56191375e-05 0
+ 1.6113475e-05 0
+ 1.6113775e-05 {vdd}
+ 1.6204775e-05 {vdd}
+ 1.6205075e-05 0
+ 1.65041e-05 0
+ 1.65044e-05 {vdd}
+ 1.65954e-05 {vdd}
+ 1.65957e-05 0
+ 1.66994125e-05 0
+ 1.66997125e-05 {vdd}
+ 1.67907125e-05 {vdd}
+ 1.67910125e-05 0
+ 1.6894725e-05 0
+ 1.6895025e-05 {vdd}
+ 1.6986025e-05 {vdd}
+ 1.6986325e-05 0
+ 1.728535e-05 0
+ 1.728565e-05 {vdd}
+ 1.737665e-05 {vdd}
+ 1.737695e-05 0
+ 1.78712875e-05 0
+ 1.78715875e-05 {vdd}
+ 1.79625875e-05 {vdd}
+ 1.79628875e-05 0
+ 1.8457225e-05 0
+ 1.8457525e-05 {vdd}
+ 1.8548525e-05 {vdd}
+ 1.8548825e-05 0
+ 1.86525375e-05 0
+ 1.86528375e-05 {vdd}
+ 1.87438375e-05 {vdd}
+ 1.87441375e-05 0
+ 1.90431625e-05 0
+ 1.90434625e-05 {vdd}
+ 1.91344625e-05 {vdd}
+ 1.91347625e-05 0
+ 1.94337875e-05 0
+ 1.94340875e-05 {vdd}
+ 1.95250875e-05 {vdd}
+ 1.95253875e-05 0
+ 1.98244125e-05 0
+ 1.98247125e-05 {vdd}
+ 1.99157125e-05 {vdd}
+ 1.99160125e-05 0
+ 2.0019725e-05 0
+ 2.0020025e-05 {vdd}
+ 2.0111025e-05 {vdd}
+ 2.0111325e-05 0
+ 2.06056625e-05 0
+ 2.06059625e-05 {vdd}
+ 2.06969625e-05 {vdd}
+ 2.06972625e-05 0
+ 2.0800975e-05 0
+ 2.0801275e-05 {vdd}
+ 2.0892275e-05 {vdd}
+ 2.0892575e-05 0
+ 2.17775375e-05 0
+ 2.17778375e-05 {vdd}
+ 2.18688375e-05 {vdd}
+ 2.18691375e-05 0
+ 2.197285e-05 0
+ 2.197315e-05 {vdd}
+ 2.206415e-05 {vdd}
+ 2.206445e-05 0
+ 2.25587875e-05 0
+ 2.25590875e-05 {vdd}
+ 2.26500875e-05 {vdd}
+ 2.26503875e-05 0
+ 2.29494125e-05 0
+ 2.29497125e-05 {vdd}
+ 2.30407125e-05 {vdd}
+ 2.30410125e-05 0
+ 2.33400375e-05 0
+ 2.33403375e-05 {vdd}
+ 2.34313375e-05 {vdd}
+ 2.34316375e-05 0
+ 2.37306625e-05 0
+ 2.37309625e-05 {vdd}
+ 2.38219625e-05 {vdd}
+ 2.38222625e-05 0
+ 2.3925975e-05 0
+ 2.3926275e-05 {vdd}
+ 2.4017275e-05 {vdd}
+ 2.4017575e-05 0
+ 2.43166e-05 0
+ 2.43169e-05 {vdd}
+ 2.44079e-05 {vdd}
+ 2.44082e-05 0
+ 2.4707225e-05 0
+ 2.4707525e-05 {vdd}
+ 2.4798525e-05 {vdd}
+ 2.4798825e-05 0
+ 2.509785e-05 0
+ 2.509815e-05 {vdd}
+ 2.518915e-05 {vdd}
+ 2.518945e-05 0
+ 2.52931625e-05 0
+ 2.52934625e-05 {vdd}
+ 2.53844625e-05 {vdd}
+ 2.53847625e-05 0
+ 2.5488475e-05 0
+ 2.5488775e-05 {vdd}
+ 2.5579775e-05 {vdd}
+ 2.5580075e-05 0
+ 2.56837875e-05 0
+ 2.56840875e-05 {vdd}
+ 2.57750875e-05 {vdd}
+ 2.57753875e-05 0
+ 2.6269725e-05 0
+ 2.6270025e-05 {vdd}
+ 2.6361025e-05 {vdd}
+ 2.6361325e-05 0
+ 2.68556625e-05 0
+ 2.68559625e-05 {vdd}
+ 2.69469625e-05 {vdd}
+ 2.69472625e-05 0
+ 2.72462875e-05 0
+ 2.72465875e-05 {vdd}
+ 2.73375875e-05 {vdd}
+ 2.73378875e-05 0
+ 2.76369125e-05 0
+ 2.76372125e-05 {vdd}
+ 2.77282125e-05 {vdd}
+ 2.77285125e-05 0
+ 2.822285e-05 0
+ 2.822315e-05 {vdd}
+ 2.831415e-05 {vdd}
+ 2.831445e-05 0
+ 2.8613475e-05 0
+ 2.8613775e-05 {vdd}
+ 2.8704775e-05 {vdd}
+ 2.8705075e-05 0
+ 2.91994125e-05 0
+ 2.91997125e-05 {vdd}
+ 2.92907125e-05 {vdd}
+ 2.92910125e-05 0
+ 2.9394725e-05 0
+ 2.9395025e-05 {vdd}
+ 2.9486025e-05 {vdd}
+ 2.9486325e-05 0)
VDNB dnbs 0 pwl(
+ 0 {vdd}
+ 1.66035e-06 {vdd}
+ 1.66065e-06 0
+ 1.75165e-06 0
+ 1.75195e-06 {vdd}
+ 2.050975e-06 {vdd}
+ 2.051275e-06 0
+ 2.142275e-06 0
+ 2.142575e-06 {vdd}
+ 2.4416e-06 {vdd}
+ 2.4419e-06 0
+ 2.5329e-06 0
+ 2.5332e-06 {vdd}
+ 2.832225e-06 {vdd}
+ 2.832525e-06 0
+ 2.923525e-06 0
+ 2.923825e-06 {vdd}
+ 3.22285e-06 {vdd}
+ 3.22315e-06 0
+ 3.31415e-06 0
+ 3.31445e-06 {vdd}
+ 3.613475e-06 {vdd}
+ 3.613775e-06 0
+ 3.704775e-06 0
+ 3.705075e-06 {vdd}
+ 4.0041e-06 {vdd}
+ 4.0044e-06 0
+ 4.0954e-06 0
+ 4.0957e-06 {vdd}
+ 4.394725e-06 {vdd}
+ 4.395025e-06 0
+ 4.486025e-06 0
+ 4.486325e-06 {vdd}
+ 4.78535e-06 {vdd}
+ 4.78565e-06 0
+ 4.87665e-06 0
+ 4.87695e-06 {vdd}
+ 5.175975e-06 {vdd}
+ 5.176275e-06 0
+ 5.267275e-06 0
+ 5.267575e-06 {vdd}
+ 5.5666e-06 {vdd}
+ 5.5669e-06 0
+ 5.6579e-06 0
+ 5.6582e-06 {vdd}
+ 5.957225e-06 {vdd}
+ 5.957525e-06 0
+ 6.048525e-06 0
+ 6.048825e-06 {vdd}
+ 6.738475e-06 {vdd}
+ 6.738775e-06 0
+ 6.829775e-06 0
+ 6.830075e-06 {vdd}
+ 7.1291e-06 {vdd}
+ 7.1294e-06 0
+ 7.2204e-06 0
+ 7.2207e-06 {vdd}
+ 7.519725e-06 {vdd}
+ 7.520025e-06 0
+ 7.611025e-06 0
+ 7.611325e-06 {vdd}
+ 7.91035e-06 {vdd}
+ 7.91065e-06 0
+ 8.00165e-06 0
+ 8.00195e-06 {vdd}
+ 8.300975e-06 {vdd}
+ 8.301275e-06 0
+ 8.392275e-06 0
+ 8.392575e-06 {vdd}
+ 8.4962875e-06 {vdd}
+ 8.4965875e-06 0
+ 8.5875875e-06 0
+ 8.5878875e-06 {vdd}
+ 8.8869125e-06 {vdd}
+ 8.8872125e-06 0
+ 8.9782125e-06 0
+ 8.9785125e-06 {vdd}
+ 9.2775375e-06 {vdd}
+ 9.2778375e-06 0
+ 9.3688375e-06 0
+ 9.3691375e-06 {vdd}
+ 1.02541e-05 {vdd}
+ 1.02544e-05 0
+ 1.03454e-05 0
+ 1.03457e-05 {vdd}
+ 1.04494125e-05 {vdd}
+ 1.04497125e-05 0
+ 1.05407125e-05 0
+ 1.05410125e-05 {vdd}
+ 1.08400375e-05 {vdd}
+ 1.08403375e-05 0
+ 1.09313375e-05 0
+ 1.09316375e-05 {vdd}
+ 1.103535e-05 {vdd}
+ 1.103565e-05 0
+ 1.112665e-05 0
+ 1.112695e-05 {vdd}
+ 1.12306625e-05 {vdd}
+ 1.12309625e-05 0
+ 1.13219625e-05 0
+ 1.13222625e-05 {vdd}
+ 1.16212875e-05 {vdd}
+ 1.16215875e-05 0
+ 1.17125875e-05 0
+ 1.17128875e-05 {vdd}
+ 1.2207225e-05 {vdd}
+ 1.2207525e-05 0
+ 1.2298525e-05 0
+ 1.2298825e-05 {vdd}
+ 1.24025375e-05 {vdd}
+ 1.24028375e-05 0
+ 1.24938375e-05 0
+ 1.24941375e-05 {vdd}
+ 1.259785e-05 {vdd}
+ 1.259815e-05 0
+ 1.268915e-05 0
+ 1.268945e-05 {vdd}
+ 1.2988475e-05 {vdd}
+ 1.2988775e-05 0
+ 1.3079775e-05 0
+ 1.3080075e-05 {vdd}
+ 1.31837875e-05 {vdd}
+ 1.31840875e-05 0
+ 1.32750875e-05 0
+ 1.32753875e-05 {vdd}
+ 1.35744125e-05 {vdd}
+ 1.35747125e-05 0
+ 1.36657125e-05 0
+ 1.36660125e-05 {vdd}
+ 1.39650375e-05 {vdd}
+ 1.39653375e-05 0
+ 1.40563375e-05 0
+ 1.40566375e-05 {vdd}
+ 1.416035e-05 {vdd}
+ 1.416065e-05 0
+ 1.425165e-05 0
+ 1.425195e-05 {vdd}
+ 1.4550975e-05 {vdd}
+ 1.4551275e-05 0
+ 1.4642275e-05 0
+ 1.4642575e-05 {vdd}
+ 1.5332225e-05 {vdd}
+ 1.5332525e-05 0
+ 1.5423525e-05 0
+ 1.5423825e-05 {vdd}
+ 1.55275375e-05 {vdd}
+ 1.55278375e-05 0
+ 1.56188375e-05 0
+ 1.56191375e-05 {vdd}
+ 1.6113475e-05 {vdd}
+ 1.6113775e-05 0
+ 1.6204775e-05 0
+ 1.6205075e-05 {vdd}
+ 1.65041e-05 {vdd}
+ 1.65044e-05 0
+ 1.65954e-05 0
+ 1.65957e-05 {vdd}
+ 1.66994125e-05 {vdd}
+ 1.66997125e-05 0
+ 1.67907125e-05 0
+ 1.67910125e-05 {vdd}
+ 1.6894725e-05 {vdd}
+ 1.6895025e-05 0
+ 1.6986025e-05 0
+ 1.6986325e-05 {vdd}
+ 1.728535e-05 {vdd}
+ 1.728565e-05 0
+ 1.737665e-05 0
+ 1.737695e-05 {vdd}
+ 1.78712875e-05 {vdd}
+ 1.78715875e-05 0
+ 1.79625875e-05 0
+ 1.79628875e-05 {vdd}
+ 1.8457225e-05 {vdd}
+ 1.8457525e-05 0
+ 1.8548525e-05 0
+ 1.8548825e-05 {vdd}
+ 1.86525375e-05 {vdd}
+ 1.86528375e-05 0
+ 1.87438375e-05 0
+ 1.87441375e-05 {vdd}
+ 1.90431625e-05 {vdd}
+ 1.90434625e-05 0
+ 1.91344625e-05 0
+ 1.91347625e-05 {vdd}
+ 1.94337875e-05 {vdd}
+ 1.94340875e-05 0
+ 1.95250875e-05 0
+ 1.95253875e-05 {vdd}
+ 1.98244125e-05 {vdd}
+ 1.98247125e-05 0
+ 1.99157125e-05 0
+ 1.99160125e-05 {vdd}
+ 2.0019725e-05 {vdd}
+ 2.0020025e-05 0
+ 2.0111025e-05 0
+ 2.0111325e-05 {vdd}
+ 2.06056625e-05 {vdd}
+ 2.06059625e-05 0
+ 2.06969625e-05 0
+ 2.06972625e-05 {vdd}
+ 2.0800975e-05 {vdd}
+ 2.0801275e-05 0
+ 2.0892275e-05 0
+ 2.0892575e-05 {vdd}
+ 2.17775375e-05 {vdd}
+ 2.17778375e-05 0
+ 2.18688375e-05 0
+ 2.18691375e-05 {vdd}
+ 2.197285e-05 {vdd}
+ 2.197315e-05 0
+ 2.206415e-05 0
+ 2.206445e-05 {vdd}
+ 2.25587875e-05 {vdd}
+ 2.25590875e-05 0
+ 2.26500875e-05 0
+ 2.26503875e-05 {vdd}
+ 2.29494125e-05 {vdd}
+ 2.29497125e-05 0
+ 2.30407125e-05 0
+ 2.30410125e-05 {vdd}
+ 2.33400375e-05 {vdd}
+ 2.33403375e-05 0
+ 2.34313375e-05 0
+ 2.34316375e-05 {vdd}
+ 2.37306625e-05 {vdd}
+ 2.37309625e-05 0
+ 2.38219625e-05 0
+ 2.38222625e-05 {vdd}
+ 2.3925975e-05 {vdd}
+ 2.3926275e-05 0
+ 2.4017275e-05 0
+ 2.4017575e-05 {vdd}
+ 2.43166e-05 {vdd}
+ 2.43169e-05 0
+ 2.44079e-05 0
+ 2.44082e-05 {vdd}
+ 2.4707225e-05 {vdd}
+ 2.4707525e-05 0
+ 2.4798525e-05 0
+ 2.4798825e-05 {vdd}
+ 2.509785e-05 {vdd}
+ 2.509815e-05 0
+ 2.518915e-05 0
+ 2.518945e-05 {vdd}
+ 2.52931625e-05 {vdd}
+ 2.52934625e-05 0
+ 2.53844625e-05 0
+ 2.53847625e-05 {vdd}
+ 2.5488475e-05 {vdd}
+ 2.5488775e-05 0
+ 2.5579775e-05 0
+ 2.5580075e-05 {vdd}
+ 2.56837875e-05 {vdd}
+ 2.56840875e-05 0
+ 2.57750875e-05 0
+ 2.57753875e-05 {vdd}
+ 2.6269725e-05 {vdd}
+ 2.6270025e-05 0
+ 2.6361025e-05 0
+ 2.6361325e-05 {vdd}
+ 2.68556625e-05 {vdd}
+ 2.68559625e-05 0
+ 2.69469625e-05 0
+ 2.69472625e-05 {vdd}
+ 2.72462875e-05 {vdd}
+ 2.72465875e-05 0
+ 2.73375875e-05 0
+ 2.73378875e-05 {vdd}
+ 2.76369125e-05 {vdd}
+ 2.76372125e-05 0
+ 2.77282125e-05 0
+ 2.77285125e-05 {vdd}
+ 2.822285e-05 {vdd}
+ 2.822315e-05 0
+ 2.831415e-05 0
+ 2.831445e-05 {vdd}
+ 2.8613475e-05 {vdd}
+ 2.8613775e-05 0
+ 2.8704775e-05 0
+ 2.8705075e-05 {vdd}
+ 2.91994125e-05 {vdd}
+ 2.91997125e-05 0
+ 2.92907125e-05 0
+ 2.92910125e-05 {vdd}
+ 2.9394725e-05 {vdd}
+ 2.9395025e-05 0
+ 2.9486025e-05 0
+ 2.9486325e-05 {vdd})
