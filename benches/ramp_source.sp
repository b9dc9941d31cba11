* Ramp staircase, written by scripts/write_ramp_source.py
* 240 levels from 0.92 V in steps of 2.34375 mV, one a conversion from sampling edge 6
vsource vsrc 0 pwl(
+ 0.0000n 0.9200000
+ 27.0000n 0.9200000
+ 27.1000n 0.9223438
+ 31.0000n 0.9223438
+ 31.1000n 0.9246875
+ 35.0000n 0.9246875
+ 35.1000n 0.9270313
+ 39.0000n 0.9270313
+ 39.1000n 0.9293750
+ 43.0000n 0.9293750
+ 43.1000n 0.9317188
+ 47.0000n 0.9317188
+ 47.1000n 0.9340625
+ 51.0000n 0.9340625
+ 51.1000n 0.9364062
+ 55.0000n 0.9364062
+ 55.1000n 0.9387500
+ 59.0000n 0.9387500
+ 59.1000n 0.9410938
+ 63.0000n 0.9410938
+ 63.1000n 0.9434375
+ 67.0000n 0.9434375
+ 67.1000n 0.9457813
+ 71.0000n 0.9457813
+ 71.1000n 0.9481250
+ 75.0000n 0.9481250
+ 75.1000n 0.9504688
+ 79.0000n 0.9504688
+ 79.1000n 0.9528125
+ 83.0000n 0.9528125
+ 83.1000n 0.9551563
+ 87.0000n 0.9551563
+ 87.1000n 0.9575000
+ 91.0000n 0.9575000
+ 91.1000n 0.9598437
+ 95.0000n 0.9598437
+ 95.1000n 0.9621875
+ 99.0000n 0.9621875
+ 99.1000n 0.9645313
+ 103.0000n 0.9645313
+ 103.1000n 0.9668750
+ 107.0000n 0.9668750
+ 107.1000n 0.9692188
+ 111.0000n 0.9692188
+ 111.1000n 0.9715625
+ 115.0000n 0.9715625
+ 115.1000n 0.9739063
+ 119.0000n 0.9739063
+ 119.1000n 0.9762500
+ 123.0000n 0.9762500
+ 123.1000n 0.9785938
+ 127.0000n 0.9785938
+ 127.1000n 0.9809375
+ 131.0000n 0.9809375
+ 131.1000n 0.9832812
+ 135.0000n 0.9832812
+ 135.1000n 0.9856250
+ 139.0000n 0.9856250
+ 139.1000n 0.9879688
+ 143.0000n 0.9879688
+ 143.1000n 0.9903125
+ 147.0000n 0.9903125
+ 147.1000n 0.9926563
+ 151.0000n 0.9926563
+ 151.1000n 0.9950000
+ 155.0000n 0.9950000
+ 155.1000n 0.9973438
+ 159.0000n 0.9973438
+ 159.1000n 0.9996875
+ 163.0000n 0.9996875
+ 163.1000n 1.0020312
+ 167.0000n 1.0020312
+ 167.1000n 1.0043750
+ 171.0000n 1.0043750
+ 171.1000n 1.0067188
+ 175.0000n 1.0067188
+ 175.1000n 1.0090625
+ 179.0000n 1.0090625
+ 179.1000n 1.0114063
+ 183.0000n 1.0114063
+ 183.1000n 1.0137500
+ 187.0000n 1.0137500
+ 187.1000n 1.0160938
+ 191.0000n 1.0160938
+ 191.1000n 1.0184375
+ 195.0000n 1.0184375
+ 195.1000n 1.0207812
+ 199.0000n 1.0207812
+ 199.1000n 1.0231250
+ 203.0000n 1.0231250
+ 203.1000n 1.0254687
+ 207.0000n 1.0254687
+ 207.1000n 1.0278125
+ 211.0000n 1.0278125
+ 211.1000n 1.0301563
+ 215.0000n 1.0301563
+ 215.1000n 1.0325000
+ 219.0000n 1.0325000
+ 219.1000n 1.0348438
+ 223.0000n 1.0348438
+ 223.1000n 1.0371875
+ 227.0000n 1.0371875
+ 227.1000n 1.0395313
+ 231.0000n 1.0395313
+ 231.1000n 1.0418750
+ 235.0000n 1.0418750
+ 235.1000n 1.0442187
+ 239.0000n 1.0442187
+ 239.1000n 1.0465625
+ 243.0000n 1.0465625
+ 243.1000n 1.0489062
+ 247.0000n 1.0489062
+ 247.1000n 1.0512500
+ 251.0000n 1.0512500
+ 251.1000n 1.0535938
+ 255.0000n 1.0535938
+ 255.1000n 1.0559375
+ 259.0000n 1.0559375
+ 259.1000n 1.0582813
+ 263.0000n 1.0582813
+ 263.1000n 1.0606250
+ 267.0000n 1.0606250
+ 267.1000n 1.0629688
+ 271.0000n 1.0629688
+ 271.1000n 1.0653125
+ 275.0000n 1.0653125
+ 275.1000n 1.0676562
+ 279.0000n 1.0676562
+ 279.1000n 1.0700000
+ 283.0000n 1.0700000
+ 283.1000n 1.0723437
+ 287.0000n 1.0723437
+ 287.1000n 1.0746875
+ 291.0000n 1.0746875
+ 291.1000n 1.0770313
+ 295.0000n 1.0770313
+ 295.1000n 1.0793750
+ 299.0000n 1.0793750
+ 299.1000n 1.0817188
+ 303.0000n 1.0817188
+ 303.1000n 1.0840625
+ 307.0000n 1.0840625
+ 307.1000n 1.0864063
+ 311.0000n 1.0864063
+ 311.1000n 1.0887500
+ 315.0000n 1.0887500
+ 315.1000n 1.0910937
+ 319.0000n 1.0910937
+ 319.1000n 1.0934375
+ 323.0000n 1.0934375
+ 323.1000n 1.0957812
+ 327.0000n 1.0957812
+ 327.1000n 1.0981250
+ 331.0000n 1.0981250
+ 331.1000n 1.1004688
+ 335.0000n 1.1004688
+ 335.1000n 1.1028125
+ 339.0000n 1.1028125
+ 339.1000n 1.1051563
+ 343.0000n 1.1051563
+ 343.1000n 1.1075000
+ 347.0000n 1.1075000
+ 347.1000n 1.1098438
+ 351.0000n 1.1098438
+ 351.1000n 1.1121875
+ 355.0000n 1.1121875
+ 355.1000n 1.1145312
+ 359.0000n 1.1145312
+ 359.1000n 1.1168750
+ 363.0000n 1.1168750
+ 363.1000n 1.1192187
+ 367.0000n 1.1192187
+ 367.1000n 1.1215625
+ 371.0000n 1.1215625
+ 371.1000n 1.1239063
+ 375.0000n 1.1239063
+ 375.1000n 1.1262500
+ 379.0000n 1.1262500
+ 379.1000n 1.1285938
+ 383.0000n 1.1285938
+ 383.1000n 1.1309375
+ 387.0000n 1.1309375
+ 387.1000n 1.1332813
+ 391.0000n 1.1332813
+ 391.1000n 1.1356250
+ 395.0000n 1.1356250
+ 395.1000n 1.1379687
+ 399.0000n 1.1379687
+ 399.1000n 1.1403125
+ 403.0000n 1.1403125
+ 403.1000n 1.1426562
+ 407.0000n 1.1426562
+ 407.1000n 1.1450000
+ 411.0000n 1.1450000
+ 411.1000n 1.1473438
+ 415.0000n 1.1473438
+ 415.1000n 1.1496875
+ 419.0000n 1.1496875
+ 419.1000n 1.1520313
+ 423.0000n 1.1520313
+ 423.1000n 1.1543750
+ 427.0000n 1.1543750
+ 427.1000n 1.1567188
+ 431.0000n 1.1567188
+ 431.1000n 1.1590625
+ 435.0000n 1.1590625
+ 435.1000n 1.1614062
+ 439.0000n 1.1614062
+ 439.1000n 1.1637500
+ 443.0000n 1.1637500
+ 443.1000n 1.1660937
+ 447.0000n 1.1660937
+ 447.1000n 1.1684375
+ 451.0000n 1.1684375
+ 451.1000n 1.1707813
+ 455.0000n 1.1707813
+ 455.1000n 1.1731250
+ 459.0000n 1.1731250
+ 459.1000n 1.1754688
+ 463.0000n 1.1754688
+ 463.1000n 1.1778125
+ 467.0000n 1.1778125
+ 467.1000n 1.1801563
+ 471.0000n 1.1801563
+ 471.1000n 1.1825000
+ 475.0000n 1.1825000
+ 475.1000n 1.1848437
+ 479.0000n 1.1848437
+ 479.1000n 1.1871875
+ 483.0000n 1.1871875
+ 483.1000n 1.1895312
+ 487.0000n 1.1895312
+ 487.1000n 1.1918750
+ 491.0000n 1.1918750
+ 491.1000n 1.1942188
+ 495.0000n 1.1942188
+ 495.1000n 1.1965625
+ 499.0000n 1.1965625
+ 499.1000n 1.1989063
+ 503.0000n 1.1989063
+ 503.1000n 1.2012500
+ 507.0000n 1.2012500
+ 507.1000n 1.2035938
+ 511.0000n 1.2035938
+ 511.1000n 1.2059375
+ 515.0000n 1.2059375
+ 515.1000n 1.2082812
+ 519.0000n 1.2082812
+ 519.1000n 1.2106250
+ 523.0000n 1.2106250
+ 523.1000n 1.2129687
+ 527.0000n 1.2129687
+ 527.1000n 1.2153125
+ 531.0000n 1.2153125
+ 531.1000n 1.2176563
+ 535.0000n 1.2176563
+ 535.1000n 1.2200000
+ 539.0000n 1.2200000
+ 539.1000n 1.2223438
+ 543.0000n 1.2223438
+ 543.1000n 1.2246875
+ 547.0000n 1.2246875
+ 547.1000n 1.2270313
+ 551.0000n 1.2270313
+ 551.1000n 1.2293750
+ 555.0000n 1.2293750
+ 555.1000n 1.2317187
+ 559.0000n 1.2317187
+ 559.1000n 1.2340625
+ 563.0000n 1.2340625
+ 563.1000n 1.2364062
+ 567.0000n 1.2364062
+ 567.1000n 1.2387500
+ 571.0000n 1.2387500
+ 571.1000n 1.2410938
+ 575.0000n 1.2410938
+ 575.1000n 1.2434375
+ 579.0000n 1.2434375
+ 579.1000n 1.2457813
+ 583.0000n 1.2457813
+ 583.1000n 1.2481250
+ 587.0000n 1.2481250
+ 587.1000n 1.2504688
+ 591.0000n 1.2504688
+ 591.1000n 1.2528125
+ 595.0000n 1.2528125
+ 595.1000n 1.2551562
+ 599.0000n 1.2551562
+ 599.1000n 1.2575000
+ 603.0000n 1.2575000
+ 603.1000n 1.2598437
+ 607.0000n 1.2598437
+ 607.1000n 1.2621875
+ 611.0000n 1.2621875
+ 611.1000n 1.2645313
+ 615.0000n 1.2645313
+ 615.1000n 1.2668750
+ 619.0000n 1.2668750
+ 619.1000n 1.2692188
+ 623.0000n 1.2692188
+ 623.1000n 1.2715625
+ 627.0000n 1.2715625
+ 627.1000n 1.2739063
+ 631.0000n 1.2739063
+ 631.1000n 1.2762500
+ 635.0000n 1.2762500
+ 635.1000n 1.2785937
+ 639.0000n 1.2785937
+ 639.1000n 1.2809375
+ 643.0000n 1.2809375
+ 643.1000n 1.2832812
+ 647.0000n 1.2832812
+ 647.1000n 1.2856250
+ 651.0000n 1.2856250
+ 651.1000n 1.2879688
+ 655.0000n 1.2879688
+ 655.1000n 1.2903125
+ 659.0000n 1.2903125
+ 659.1000n 1.2926563
+ 663.0000n 1.2926563
+ 663.1000n 1.2950000
+ 667.0000n 1.2950000
+ 667.1000n 1.2973438
+ 671.0000n 1.2973438
+ 671.1000n 1.2996875
+ 675.0000n 1.2996875
+ 675.1000n 1.3020312
+ 679.0000n 1.3020312
+ 679.1000n 1.3043750
+ 683.0000n 1.3043750
+ 683.1000n 1.3067187
+ 687.0000n 1.3067187
+ 687.1000n 1.3090625
+ 691.0000n 1.3090625
+ 691.1000n 1.3114063
+ 695.0000n 1.3114063
+ 695.1000n 1.3137500
+ 699.0000n 1.3137500
+ 699.1000n 1.3160938
+ 703.0000n 1.3160938
+ 703.1000n 1.3184375
+ 707.0000n 1.3184375
+ 707.1000n 1.3207813
+ 711.0000n 1.3207813
+ 711.1000n 1.3231250
+ 715.0000n 1.3231250
+ 715.1000n 1.3254687
+ 719.0000n 1.3254687
+ 719.1000n 1.3278125
+ 723.0000n 1.3278125
+ 723.1000n 1.3301562
+ 727.0000n 1.3301562
+ 727.1000n 1.3325000
+ 731.0000n 1.3325000
+ 731.1000n 1.3348438
+ 735.0000n 1.3348438
+ 735.1000n 1.3371875
+ 739.0000n 1.3371875
+ 739.1000n 1.3395313
+ 743.0000n 1.3395313
+ 743.1000n 1.3418750
+ 747.0000n 1.3418750
+ 747.1000n 1.3442188
+ 751.0000n 1.3442188
+ 751.1000n 1.3465625
+ 755.0000n 1.3465625
+ 755.1000n 1.3489062
+ 759.0000n 1.3489062
+ 759.1000n 1.3512500
+ 763.0000n 1.3512500
+ 763.1000n 1.3535937
+ 767.0000n 1.3535937
+ 767.1000n 1.3559375
+ 771.0000n 1.3559375
+ 771.1000n 1.3582813
+ 775.0000n 1.3582813
+ 775.1000n 1.3606250
+ 779.0000n 1.3606250
+ 779.1000n 1.3629688
+ 783.0000n 1.3629688
+ 783.1000n 1.3653125
+ 787.0000n 1.3653125
+ 787.1000n 1.3676563
+ 791.0000n 1.3676563
+ 791.1000n 1.3700000
+ 795.0000n 1.3700000
+ 795.1000n 1.3723437
+ 799.0000n 1.3723437
+ 799.1000n 1.3746875
+ 803.0000n 1.3746875
+ 803.1000n 1.3770312
+ 807.0000n 1.3770312
+ 807.1000n 1.3793750
+ 811.0000n 1.3793750
+ 811.1000n 1.3817188
+ 815.0000n 1.3817188
+ 815.1000n 1.3840625
+ 819.0000n 1.3840625
+ 819.1000n 1.3864063
+ 823.0000n 1.3864063
+ 823.1000n 1.3887500
+ 827.0000n 1.3887500
+ 827.1000n 1.3910938
+ 831.0000n 1.3910938
+ 831.1000n 1.3934375
+ 835.0000n 1.3934375
+ 835.1000n 1.3957812
+ 839.0000n 1.3957812
+ 839.1000n 1.3981250
+ 843.0000n 1.3981250
+ 843.1000n 1.4004687
+ 847.0000n 1.4004687
+ 847.1000n 1.4028125
+ 851.0000n 1.4028125
+ 851.1000n 1.4051563
+ 855.0000n 1.4051563
+ 855.1000n 1.4075000
+ 859.0000n 1.4075000
+ 859.1000n 1.4098438
+ 863.0000n 1.4098438
+ 863.1000n 1.4121875
+ 867.0000n 1.4121875
+ 867.1000n 1.4145313
+ 871.0000n 1.4145313
+ 871.1000n 1.4168750
+ 875.0000n 1.4168750
+ 875.1000n 1.4192187
+ 879.0000n 1.4192187
+ 879.1000n 1.4215625
+ 883.0000n 1.4215625
+ 883.1000n 1.4239062
+ 887.0000n 1.4239062
+ 887.1000n 1.4262500
+ 891.0000n 1.4262500
+ 891.1000n 1.4285938
+ 895.0000n 1.4285938
+ 895.1000n 1.4309375
+ 899.0000n 1.4309375
+ 899.1000n 1.4332813
+ 903.0000n 1.4332813
+ 903.1000n 1.4356250
+ 907.0000n 1.4356250
+ 907.1000n 1.4379688
+ 911.0000n 1.4379688
+ 911.1000n 1.4403125
+ 915.0000n 1.4403125
+ 915.1000n 1.4426562
+ 919.0000n 1.4426562
+ 919.1000n 1.4450000
+ 923.0000n 1.4450000
+ 923.1000n 1.4473437
+ 927.0000n 1.4473437
+ 927.1000n 1.4496875
+ 931.0000n 1.4496875
+ 931.1000n 1.4520313
+ 935.0000n 1.4520313
+ 935.1000n 1.4543750
+ 939.0000n 1.4543750
+ 939.1000n 1.4567188
+ 943.0000n 1.4567188
+ 943.1000n 1.4590625
+ 947.0000n 1.4590625
+ 947.1000n 1.4614063
+ 951.0000n 1.4614063
+ 951.1000n 1.4637500
+ 955.0000n 1.4637500
+ 955.1000n 1.4660937
+ 959.0000n 1.4660937
+ 959.1000n 1.4684375
+ 963.0000n 1.4684375
+ 963.1000n 1.4707812
+ 967.0000n 1.4707812
+ 967.1000n 1.4731250
+ 971.0000n 1.4731250
+ 971.1000n 1.4754688
+ 975.0000n 1.4754688
+ 975.1000n 1.4778125
+ 979.0000n 1.4778125
+ 979.1000n 1.4801563
+ )
