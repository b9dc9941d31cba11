* Ramp staircase, written by scripts/write_ramp_source.py
* 240 levels from 0.92 V in steps of 2.34375 mV, one a conversion from sampling edge 26
vsource vsrc 0 pwl(
+ 0.0000n 0.9200000
+ 107.0000n 0.9200000
+ 107.1000n 0.9223438
+ 111.0000n 0.9223438
+ 111.1000n 0.9246875
+ 115.0000n 0.9246875
+ 115.1000n 0.9270313
+ 119.0000n 0.9270313
+ 119.1000n 0.9293750
+ 123.0000n 0.9293750
+ 123.1000n 0.9317188
+ 127.0000n 0.9317188
+ 127.1000n 0.9340625
+ 131.0000n 0.9340625
+ 131.1000n 0.9364062
+ 135.0000n 0.9364062
+ 135.1000n 0.9387500
+ 139.0000n 0.9387500
+ 139.1000n 0.9410938
+ 143.0000n 0.9410938
+ 143.1000n 0.9434375
+ 147.0000n 0.9434375
+ 147.1000n 0.9457813
+ 151.0000n 0.9457813
+ 151.1000n 0.9481250
+ 155.0000n 0.9481250
+ 155.1000n 0.9504688
+ 159.0000n 0.9504688
+ 159.1000n 0.9528125
+ 163.0000n 0.9528125
+ 163.1000n 0.9551563
+ 167.0000n 0.9551563
+ 167.1000n 0.9575000
+ 171.0000n 0.9575000
+ 171.1000n 0.9598437
+ 175.0000n 0.9598437
+ 175.1000n 0.9621875
+ 179.0000n 0.9621875
+ 179.1000n 0.9645313
+ 183.0000n 0.9645313
+ 183.1000n 0.9668750
+ 187.0000n 0.9668750
+ 187.1000n 0.9692188
+ 191.0000n 0.9692188
+ 191.1000n 0.9715625
+ 195.0000n 0.9715625
+ 195.1000n 0.9739063
+ 199.0000n 0.9739063
+ 199.1000n 0.9762500
+ 203.0000n 0.9762500
+ 203.1000n 0.9785938
+ 207.0000n 0.9785938
+ 207.1000n 0.9809375
+ 211.0000n 0.9809375
+ 211.1000n 0.9832812
+ 215.0000n 0.9832812
+ 215.1000n 0.9856250
+ 219.0000n 0.9856250
+ 219.1000n 0.9879688
+ 223.0000n 0.9879688
+ 223.1000n 0.9903125
+ 227.0000n 0.9903125
+ 227.1000n 0.9926563
+ 231.0000n 0.9926563
+ 231.1000n 0.9950000
+ 235.0000n 0.9950000
+ 235.1000n 0.9973438
+ 239.0000n 0.9973438
+ 239.1000n 0.9996875
+ 243.0000n 0.9996875
+ 243.1000n 1.0020312
+ 247.0000n 1.0020312
+ 247.1000n 1.0043750
+ 251.0000n 1.0043750
+ 251.1000n 1.0067188
+ 255.0000n 1.0067188
+ 255.1000n 1.0090625
+ 259.0000n 1.0090625
+ 259.1000n 1.0114063
+ 263.0000n 1.0114063
+ 263.1000n 1.0137500
+ 267.0000n 1.0137500
+ 267.1000n 1.0160938
+ 271.0000n 1.0160938
+ 271.1000n 1.0184375
+ 275.0000n 1.0184375
+ 275.1000n 1.0207812
+ 279.0000n 1.0207812
+ 279.1000n 1.0231250
+ 283.0000n 1.0231250
+ 283.1000n 1.0254687
+ 287.0000n 1.0254687
+ 287.1000n 1.0278125
+ 291.0000n 1.0278125
+ 291.1000n 1.0301563
+ 295.0000n 1.0301563
+ 295.1000n 1.0325000
+ 299.0000n 1.0325000
+ 299.1000n 1.0348438
+ 303.0000n 1.0348438
+ 303.1000n 1.0371875
+ 307.0000n 1.0371875
+ 307.1000n 1.0395313
+ 311.0000n 1.0395313
+ 311.1000n 1.0418750
+ 315.0000n 1.0418750
+ 315.1000n 1.0442187
+ 319.0000n 1.0442187
+ 319.1000n 1.0465625
+ 323.0000n 1.0465625
+ 323.1000n 1.0489062
+ 327.0000n 1.0489062
+ 327.1000n 1.0512500
+ 331.0000n 1.0512500
+ 331.1000n 1.0535938
+ 335.0000n 1.0535938
+ 335.1000n 1.0559375
+ 339.0000n 1.0559375
+ 339.1000n 1.0582813
+ 343.0000n 1.0582813
+ 343.1000n 1.0606250
+ 347.0000n 1.0606250
+ 347.1000n 1.0629688
+ 351.0000n 1.0629688
+ 351.1000n 1.0653125
+ 355.0000n 1.0653125
+ 355.1000n 1.0676562
+ 359.0000n 1.0676562
+ 359.1000n 1.0700000
+ 363.0000n 1.0700000
+ 363.1000n 1.0723437
+ 367.0000n 1.0723437
+ 367.1000n 1.0746875
+ 371.0000n 1.0746875
+ 371.1000n 1.0770313
+ 375.0000n 1.0770313
+ 375.1000n 1.0793750
+ 379.0000n 1.0793750
+ 379.1000n 1.0817188
+ 383.0000n 1.0817188
+ 383.1000n 1.0840625
+ 387.0000n 1.0840625
+ 387.1000n 1.0864063
+ 391.0000n 1.0864063
+ 391.1000n 1.0887500
+ 395.0000n 1.0887500
+ 395.1000n 1.0910937
+ 399.0000n 1.0910937
+ 399.1000n 1.0934375
+ 403.0000n 1.0934375
+ 403.1000n 1.0957812
+ 407.0000n 1.0957812
+ 407.1000n 1.0981250
+ 411.0000n 1.0981250
+ 411.1000n 1.1004688
+ 415.0000n 1.1004688
+ 415.1000n 1.1028125
+ 419.0000n 1.1028125
+ 419.1000n 1.1051563
+ 423.0000n 1.1051563
+ 423.1000n 1.1075000
+ 427.0000n 1.1075000
+ 427.1000n 1.1098438
+ 431.0000n 1.1098438
+ 431.1000n 1.1121875
+ 435.0000n 1.1121875
+ 435.1000n 1.1145312
+ 439.0000n 1.1145312
+ 439.1000n 1.1168750
+ 443.0000n 1.1168750
+ 443.1000n 1.1192187
+ 447.0000n 1.1192187
+ 447.1000n 1.1215625
+ 451.0000n 1.1215625
+ 451.1000n 1.1239063
+ 455.0000n 1.1239063
+ 455.1000n 1.1262500
+ 459.0000n 1.1262500
+ 459.1000n 1.1285938
+ 463.0000n 1.1285938
+ 463.1000n 1.1309375
+ 467.0000n 1.1309375
+ 467.1000n 1.1332813
+ 471.0000n 1.1332813
+ 471.1000n 1.1356250
+ 475.0000n 1.1356250
+ 475.1000n 1.1379687
+ 479.0000n 1.1379687
+ 479.1000n 1.1403125
+ 483.0000n 1.1403125
+ 483.1000n 1.1426562
+ 487.0000n 1.1426562
+ 487.1000n 1.1450000
+ 491.0000n 1.1450000
+ 491.1000n 1.1473438
+ 495.0000n 1.1473438
+ 495.1000n 1.1496875
+ 499.0000n 1.1496875
+ 499.1000n 1.1520313
+ 503.0000n 1.1520313
+ 503.1000n 1.1543750
+ 507.0000n 1.1543750
+ 507.1000n 1.1567188
+ 511.0000n 1.1567188
+ 511.1000n 1.1590625
+ 515.0000n 1.1590625
+ 515.1000n 1.1614062
+ 519.0000n 1.1614062
+ 519.1000n 1.1637500
+ 523.0000n 1.1637500
+ 523.1000n 1.1660937
+ 527.0000n 1.1660937
+ 527.1000n 1.1684375
+ 531.0000n 1.1684375
+ 531.1000n 1.1707813
+ 535.0000n 1.1707813
+ 535.1000n 1.1731250
+ 539.0000n 1.1731250
+ 539.1000n 1.1754688
+ 543.0000n 1.1754688
+ 543.1000n 1.1778125
+ 547.0000n 1.1778125
+ 547.1000n 1.1801563
+ 551.0000n 1.1801563
+ 551.1000n 1.1825000
+ 555.0000n 1.1825000
+ 555.1000n 1.1848437
+ 559.0000n 1.1848437
+ 559.1000n 1.1871875
+ 563.0000n 1.1871875
+ 563.1000n 1.1895312
+ 567.0000n 1.1895312
+ 567.1000n 1.1918750
+ 571.0000n 1.1918750
+ 571.1000n 1.1942188
+ 575.0000n 1.1942188
+ 575.1000n 1.1965625
+ 579.0000n 1.1965625
+ 579.1000n 1.1989063
+ 583.0000n 1.1989063
+ 583.1000n 1.2012500
+ 587.0000n 1.2012500
+ 587.1000n 1.2035938
+ 591.0000n 1.2035938
+ 591.1000n 1.2059375
+ 595.0000n 1.2059375
+ 595.1000n 1.2082812
+ 599.0000n 1.2082812
+ 599.1000n 1.2106250
+ 603.0000n 1.2106250
+ 603.1000n 1.2129687
+ 607.0000n 1.2129687
+ 607.1000n 1.2153125
+ 611.0000n 1.2153125
+ 611.1000n 1.2176563
+ 615.0000n 1.2176563
+ 615.1000n 1.2200000
+ 619.0000n 1.2200000
+ 619.1000n 1.2223438
+ 623.0000n 1.2223438
+ 623.1000n 1.2246875
+ 627.0000n 1.2246875
+ 627.1000n 1.2270313
+ 631.0000n 1.2270313
+ 631.1000n 1.2293750
+ 635.0000n 1.2293750
+ 635.1000n 1.2317187
+ 639.0000n 1.2317187
+ 639.1000n 1.2340625
+ 643.0000n 1.2340625
+ 643.1000n 1.2364062
+ 647.0000n 1.2364062
+ 647.1000n 1.2387500
+ 651.0000n 1.2387500
+ 651.1000n 1.2410938
+ 655.0000n 1.2410938
+ 655.1000n 1.2434375
+ 659.0000n 1.2434375
+ 659.1000n 1.2457813
+ 663.0000n 1.2457813
+ 663.1000n 1.2481250
+ 667.0000n 1.2481250
+ 667.1000n 1.2504688
+ 671.0000n 1.2504688
+ 671.1000n 1.2528125
+ 675.0000n 1.2528125
+ 675.1000n 1.2551562
+ 679.0000n 1.2551562
+ 679.1000n 1.2575000
+ 683.0000n 1.2575000
+ 683.1000n 1.2598437
+ 687.0000n 1.2598437
+ 687.1000n 1.2621875
+ 691.0000n 1.2621875
+ 691.1000n 1.2645313
+ 695.0000n 1.2645313
+ 695.1000n 1.2668750
+ 699.0000n 1.2668750
+ 699.1000n 1.2692188
+ 703.0000n 1.2692188
+ 703.1000n 1.2715625
+ 707.0000n 1.2715625
+ 707.1000n 1.2739063
+ 711.0000n 1.2739063
+ 711.1000n 1.2762500
+ 715.0000n 1.2762500
+ 715.1000n 1.2785937
+ 719.0000n 1.2785937
+ 719.1000n 1.2809375
+ 723.0000n 1.2809375
+ 723.1000n 1.2832812
+ 727.0000n 1.2832812
+ 727.1000n 1.2856250
+ 731.0000n 1.2856250
+ 731.1000n 1.2879688
+ 735.0000n 1.2879688
+ 735.1000n 1.2903125
+ 739.0000n 1.2903125
+ 739.1000n 1.2926563
+ 743.0000n 1.2926563
+ 743.1000n 1.2950000
+ 747.0000n 1.2950000
+ 747.1000n 1.2973438
+ 751.0000n 1.2973438
+ 751.1000n 1.2996875
+ 755.0000n 1.2996875
+ 755.1000n 1.3020312
+ 759.0000n 1.3020312
+ 759.1000n 1.3043750
+ 763.0000n 1.3043750
+ 763.1000n 1.3067187
+ 767.0000n 1.3067187
+ 767.1000n 1.3090625
+ 771.0000n 1.3090625
+ 771.1000n 1.3114063
+ 775.0000n 1.3114063
+ 775.1000n 1.3137500
+ 779.0000n 1.3137500
+ 779.1000n 1.3160938
+ 783.0000n 1.3160938
+ 783.1000n 1.3184375
+ 787.0000n 1.3184375
+ 787.1000n 1.3207813
+ 791.0000n 1.3207813
+ 791.1000n 1.3231250
+ 795.0000n 1.3231250
+ 795.1000n 1.3254687
+ 799.0000n 1.3254687
+ 799.1000n 1.3278125
+ 803.0000n 1.3278125
+ 803.1000n 1.3301562
+ 807.0000n 1.3301562
+ 807.1000n 1.3325000
+ 811.0000n 1.3325000
+ 811.1000n 1.3348438
+ 815.0000n 1.3348438
+ 815.1000n 1.3371875
+ 819.0000n 1.3371875
+ 819.1000n 1.3395313
+ 823.0000n 1.3395313
+ 823.1000n 1.3418750
+ 827.0000n 1.3418750
+ 827.1000n 1.3442188
+ 831.0000n 1.3442188
+ 831.1000n 1.3465625
+ 835.0000n 1.3465625
+ 835.1000n 1.3489062
+ 839.0000n 1.3489062
+ 839.1000n 1.3512500
+ 843.0000n 1.3512500
+ 843.1000n 1.3535937
+ 847.0000n 1.3535937
+ 847.1000n 1.3559375
+ 851.0000n 1.3559375
+ 851.1000n 1.3582813
+ 855.0000n 1.3582813
+ 855.1000n 1.3606250
+ 859.0000n 1.3606250
+ 859.1000n 1.3629688
+ 863.0000n 1.3629688
+ 863.1000n 1.3653125
+ 867.0000n 1.3653125
+ 867.1000n 1.3676563
+ 871.0000n 1.3676563
+ 871.1000n 1.3700000
+ 875.0000n 1.3700000
+ 875.1000n 1.3723437
+ 879.0000n 1.3723437
+ 879.1000n 1.3746875
+ 883.0000n 1.3746875
+ 883.1000n 1.3770312
+ 887.0000n 1.3770312
+ 887.1000n 1.3793750
+ 891.0000n 1.3793750
+ 891.1000n 1.3817188
+ 895.0000n 1.3817188
+ 895.1000n 1.3840625
+ 899.0000n 1.3840625
+ 899.1000n 1.3864063
+ 903.0000n 1.3864063
+ 903.1000n 1.3887500
+ 907.0000n 1.3887500
+ 907.1000n 1.3910938
+ 911.0000n 1.3910938
+ 911.1000n 1.3934375
+ 915.0000n 1.3934375
+ 915.1000n 1.3957812
+ 919.0000n 1.3957812
+ 919.1000n 1.3981250
+ 923.0000n 1.3981250
+ 923.1000n 1.4004687
+ 927.0000n 1.4004687
+ 927.1000n 1.4028125
+ 931.0000n 1.4028125
+ 931.1000n 1.4051563
+ 935.0000n 1.4051563
+ 935.1000n 1.4075000
+ 939.0000n 1.4075000
+ 939.1000n 1.4098438
+ 943.0000n 1.4098438
+ 943.1000n 1.4121875
+ 947.0000n 1.4121875
+ 947.1000n 1.4145313
+ 951.0000n 1.4145313
+ 951.1000n 1.4168750
+ 955.0000n 1.4168750
+ 955.1000n 1.4192187
+ 959.0000n 1.4192187
+ 959.1000n 1.4215625
+ 963.0000n 1.4215625
+ 963.1000n 1.4239062
+ 967.0000n 1.4239062
+ 967.1000n 1.4262500
+ 971.0000n 1.4262500
+ 971.1000n 1.4285938
+ 975.0000n 1.4285938
+ 975.1000n 1.4309375
+ 979.0000n 1.4309375
+ 979.1000n 1.4332813
+ 983.0000n 1.4332813
+ 983.1000n 1.4356250
+ 987.0000n 1.4356250
+ 987.1000n 1.4379688
+ 991.0000n 1.4379688
+ 991.1000n 1.4403125
+ 995.0000n 1.4403125
+ 995.1000n 1.4426562
+ 999.0000n 1.4426562
+ 999.1000n 1.4450000
+ 1003.0000n 1.4450000
+ 1003.1000n 1.4473437
+ 1007.0000n 1.4473437
+ 1007.1000n 1.4496875
+ 1011.0000n 1.4496875
+ 1011.1000n 1.4520313
+ 1015.0000n 1.4520313
+ 1015.1000n 1.4543750
+ 1019.0000n 1.4543750
+ 1019.1000n 1.4567188
+ 1023.0000n 1.4567188
+ 1023.1000n 1.4590625
+ 1027.0000n 1.4590625
+ 1027.1000n 1.4614063
+ 1031.0000n 1.4614063
+ 1031.1000n 1.4637500
+ 1035.0000n 1.4637500
+ 1035.1000n 1.4660937
+ 1039.0000n 1.4660937
+ 1039.1000n 1.4684375
+ 1043.0000n 1.4684375
+ 1043.1000n 1.4707812
+ 1047.0000n 1.4707812
+ 1047.1000n 1.4731250
+ 1051.0000n 1.4731250
+ 1051.1000n 1.4754688
+ 1055.0000n 1.4754688
+ 1055.1000n 1.4778125
+ 1059.0000n 1.4778125
+ 1059.1000n 1.4801563
+ )
