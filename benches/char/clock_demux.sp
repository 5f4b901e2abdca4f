* Clock path and 1:4 demultiplexer integration
.include ../../blocks/bias.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/clk_buf.sp
.include ../../blocks/cml_div2.sp
.include ../../blocks/demux_1to2.sp
.include ../../blocks/demux_1to4.sp

* supplies and bias
vcc vcc 0 {vcc}
ir vcc iref 250u
xb iref vbn 0 bias
vdr dref 0 {vcc}
vdl dlow 0 {vcc-0.3}

* 8 GHz clock from 50 ohm a side, AC-coupled
vckp srcp 0
+ pwl(0.00p 0.000 10.00p 0.000 19.50p -0.150 190.50p -0.150 209.50p 0.150 253.00p 0.150 272.00p
+ -0.150 315.50p -0.150 334.50p 0.150 378.00p 0.150 397.00p -0.150 440.50p -0.150 459.50p 0.150
+ 503.00p 0.150 522.00p -0.150 565.50p -0.150 584.50p 0.150 628.00p 0.150 647.00p -0.150 690.50p
+ -0.150 709.50p 0.150 753.00p 0.150 772.00p -0.150 815.50p -0.150 834.50p 0.150 878.00p 0.150
+ 897.00p -0.150 940.50p -0.150 959.50p 0.150 1003.00p 0.150 1022.00p -0.150 1065.50p -0.150 1084.50p
+ 0.150 1128.00p 0.150 1147.00p -0.150 1190.50p -0.150 1209.50p 0.150 1253.00p 0.150 1272.00p -0.150
+ 1315.50p -0.150 1334.50p 0.150 1378.00p 0.150 1397.00p -0.150 1440.50p -0.150 1459.50p 0.150
+ 1503.00p 0.150 1522.00p -0.150 1565.50p -0.150 1584.50p 0.150 1628.00p 0.150 1647.00p -0.150
+ 1690.50p -0.150 1709.50p 0.150 1753.00p 0.150 1772.00p -0.150 1815.50p -0.150 1834.50p 0.150
+ 1878.00p 0.150 1897.00p -0.150 1940.50p -0.150 1959.50p 0.150 2003.00p 0.150 2022.00p -0.150
+ 2065.50p -0.150 2084.50p 0.150 2128.00p 0.150 2147.00p -0.150 2190.50p -0.150 2209.50p 0.150
+ 2253.00p 0.150 2272.00p -0.150 2315.50p -0.150 2334.50p 0.150 2378.00p 0.150 2397.00p -0.150
+ 2440.50p -0.150 2459.50p 0.150 2503.00p 0.150 2522.00p -0.150 2565.50p -0.150 2584.50p 0.150
+ 2628.00p 0.150 2647.00p -0.150 2690.50p -0.150 2709.50p 0.150 2753.00p 0.150 2772.00p -0.150
+ 2815.50p -0.150 2834.50p 0.150 2878.00p 0.150 2897.00p -0.150 2940.50p -0.150 2959.50p 0.150
+ 3003.00p 0.150 3022.00p -0.150 3065.50p -0.150 3084.50p 0.150 3128.00p 0.150 3147.00p -0.150
+ 3190.50p -0.150 3209.50p 0.150 3253.00p 0.150 3272.00p -0.150 3315.50p -0.150 3334.50p 0.150
+ 3378.00p 0.150 3397.00p -0.150 3440.50p -0.150 3459.50p 0.150 3503.00p 0.150 3522.00p -0.150
+ 3565.50p -0.150 3584.50p 0.150 3628.00p 0.150 3647.00p -0.150 3690.50p -0.150 3709.50p 0.150
+ 3753.00p 0.150 3772.00p -0.150 3815.50p -0.150 3834.50p 0.150 3878.00p 0.150 3897.00p -0.150
+ 3940.50p -0.150 3959.50p 0.150 4003.00p 0.150 4022.00p -0.150 4065.50p -0.150 4084.50p 0.150
+ 4128.00p 0.150 4147.00p -0.150 4190.50p -0.150 4209.50p 0.150 4253.00p 0.150 4272.00p -0.150
+ 4315.50p -0.150 4334.50p 0.150 4378.00p 0.150 4397.00p -0.150 4440.50p -0.150 4459.50p 0.150
+ 4503.00p 0.150 4522.00p -0.150 4565.50p -0.150 4584.50p 0.150 4628.00p 0.150 4647.00p -0.150
+ 4690.50p -0.150 4709.50p 0.150 4753.00p 0.150 4772.00p -0.150 4815.50p -0.150 4834.50p 0.150
+ 4878.00p 0.150 4897.00p -0.150 4940.50p -0.150 4959.50p 0.150 5003.00p 0.150 5022.00p -0.150
+ 5065.50p -0.150 5084.50p 0.150 5128.00p 0.150 5147.00p -0.150 5190.50p -0.150 5209.50p 0.150
+ 5253.00p 0.150 5272.00p -0.150 5315.50p -0.150 5334.50p 0.150 5378.00p 0.150 5397.00p -0.150
+ 5440.50p -0.150 5459.50p 0.150 5503.00p 0.150 5522.00p -0.150 5565.50p -0.150 5584.50p 0.150
+ 5628.00p 0.150 5647.00p -0.150 5690.50p -0.150 5709.50p 0.150 5753.00p 0.150 5772.00p -0.150
+ 5815.50p -0.150 5834.50p 0.150 5878.00p 0.150 5897.00p -0.150 5940.50p -0.150 5959.50p 0.150
+ 6003.00p 0.150 6022.00p -0.150 6065.50p -0.150 6084.50p 0.150 6128.00p 0.150 6147.00p -0.150
+ 6190.50p -0.150 6209.50p 0.150 6253.00p 0.150 6272.00p -0.150 6315.50p -0.150 6334.50p 0.150
+ 6378.00p 0.150 6397.00p -0.150 6440.50p -0.150 6459.50p 0.150 6503.00p 0.150 6522.00p -0.150
+ 6565.50p -0.150 6584.50p 0.150 6628.00p 0.150 6647.00p -0.150 6690.50p -0.150 6709.50p 0.150
+ 6753.00p 0.150 6772.00p -0.150 6815.50p -0.150 6834.50p 0.150 6878.00p 0.150 6897.00p -0.150
+ 6940.50p -0.150 6959.50p 0.150 7003.00p 0.150 7022.00p -0.150 7065.50p -0.150 7084.50p 0.150
+ 7128.00p 0.150 7147.00p -0.150 7190.50p -0.150 7209.50p 0.150 7253.00p 0.150 7272.00p -0.150
+ 7315.50p -0.150 7334.50p 0.150 7378.00p 0.150 7397.00p -0.150 7440.50p -0.150 7459.50p 0.150
+ 7503.00p 0.150 7522.00p -0.150 7565.50p -0.150 7584.50p 0.150 7628.00p 0.150 7647.00p -0.150
+ 7690.50p -0.150 7709.50p 0.150 7753.00p 0.150 7772.00p -0.150 7815.50p -0.150 7834.50p 0.150
+ 7878.00p 0.150 7897.00p -0.150 7940.50p -0.150 7959.50p 0.150 8003.00p 0.150 8022.00p -0.150
+ 8065.50p -0.150 8084.50p 0.150 8128.00p 0.150 8147.00p -0.150 8190.50p -0.150 8209.50p 0.150
+ 8253.00p 0.150 8272.00p -0.150 8315.50p -0.150 8334.50p 0.150 8378.00p 0.150 8397.00p -0.150)
vckn srcn 0
+ pwl(0.00p 0.000 10.00p 0.000 19.50p 0.150 190.50p 0.150 209.50p -0.150 253.00p -0.150 272.00p 0.150
+ 315.50p 0.150 334.50p -0.150 378.00p -0.150 397.00p 0.150 440.50p 0.150 459.50p -0.150 503.00p
+ -0.150 522.00p 0.150 565.50p 0.150 584.50p -0.150 628.00p -0.150 647.00p 0.150 690.50p 0.150
+ 709.50p -0.150 753.00p -0.150 772.00p 0.150 815.50p 0.150 834.50p -0.150 878.00p -0.150 897.00p
+ 0.150 940.50p 0.150 959.50p -0.150 1003.00p -0.150 1022.00p 0.150 1065.50p 0.150 1084.50p -0.150
+ 1128.00p -0.150 1147.00p 0.150 1190.50p 0.150 1209.50p -0.150 1253.00p -0.150 1272.00p 0.150
+ 1315.50p 0.150 1334.50p -0.150 1378.00p -0.150 1397.00p 0.150 1440.50p 0.150 1459.50p -0.150
+ 1503.00p -0.150 1522.00p 0.150 1565.50p 0.150 1584.50p -0.150 1628.00p -0.150 1647.00p 0.150
+ 1690.50p 0.150 1709.50p -0.150 1753.00p -0.150 1772.00p 0.150 1815.50p 0.150 1834.50p -0.150
+ 1878.00p -0.150 1897.00p 0.150 1940.50p 0.150 1959.50p -0.150 2003.00p -0.150 2022.00p 0.150
+ 2065.50p 0.150 2084.50p -0.150 2128.00p -0.150 2147.00p 0.150 2190.50p 0.150 2209.50p -0.150
+ 2253.00p -0.150 2272.00p 0.150 2315.50p 0.150 2334.50p -0.150 2378.00p -0.150 2397.00p 0.150
+ 2440.50p 0.150 2459.50p -0.150 2503.00p -0.150 2522.00p 0.150 2565.50p 0.150 2584.50p -0.150
+ 2628.00p -0.150 2647.00p 0.150 2690.50p 0.150 2709.50p -0.150 2753.00p -0.150 2772.00p 0.150
+ 2815.50p 0.150 2834.50p -0.150 2878.00p -0.150 2897.00p 0.150 2940.50p 0.150 2959.50p -0.150
+ 3003.00p -0.150 3022.00p 0.150 3065.50p 0.150 3084.50p -0.150 3128.00p -0.150 3147.00p 0.150
+ 3190.50p 0.150 3209.50p -0.150 3253.00p -0.150 3272.00p 0.150 3315.50p 0.150 3334.50p -0.150
+ 3378.00p -0.150 3397.00p 0.150 3440.50p 0.150 3459.50p -0.150 3503.00p -0.150 3522.00p 0.150
+ 3565.50p 0.150 3584.50p -0.150 3628.00p -0.150 3647.00p 0.150 3690.50p 0.150 3709.50p -0.150
+ 3753.00p -0.150 3772.00p 0.150 3815.50p 0.150 3834.50p -0.150 3878.00p -0.150 3897.00p 0.150
+ 3940.50p 0.150 3959.50p -0.150 4003.00p -0.150 4022.00p 0.150 4065.50p 0.150 4084.50p -0.150
+ 4128.00p -0.150 4147.00p 0.150 4190.50p 0.150 4209.50p -0.150 4253.00p -0.150 4272.00p 0.150
+ 4315.50p 0.150 4334.50p -0.150 4378.00p -0.150 4397.00p 0.150 4440.50p 0.150 4459.50p -0.150
+ 4503.00p -0.150 4522.00p 0.150 4565.50p 0.150 4584.50p -0.150 4628.00p -0.150 4647.00p 0.150
+ 4690.50p 0.150 4709.50p -0.150 4753.00p -0.150 4772.00p 0.150 4815.50p 0.150 4834.50p -0.150
+ 4878.00p -0.150 4897.00p 0.150 4940.50p 0.150 4959.50p -0.150 5003.00p -0.150 5022.00p 0.150
+ 5065.50p 0.150 5084.50p -0.150 5128.00p -0.150 5147.00p 0.150 5190.50p 0.150 5209.50p -0.150
+ 5253.00p -0.150 5272.00p 0.150 5315.50p 0.150 5334.50p -0.150 5378.00p -0.150 5397.00p 0.150
+ 5440.50p 0.150 5459.50p -0.150 5503.00p -0.150 5522.00p 0.150 5565.50p 0.150 5584.50p -0.150
+ 5628.00p -0.150 5647.00p 0.150 5690.50p 0.150 5709.50p -0.150 5753.00p -0.150 5772.00p 0.150
+ 5815.50p 0.150 5834.50p -0.150 5878.00p -0.150 5897.00p 0.150 5940.50p 0.150 5959.50p -0.150
+ 6003.00p -0.150 6022.00p 0.150 6065.50p 0.150 6084.50p -0.150 6128.00p -0.150 6147.00p 0.150
+ 6190.50p 0.150 6209.50p -0.150 6253.00p -0.150 6272.00p 0.150 6315.50p 0.150 6334.50p -0.150
+ 6378.00p -0.150 6397.00p 0.150 6440.50p 0.150 6459.50p -0.150 6503.00p -0.150 6522.00p 0.150
+ 6565.50p 0.150 6584.50p -0.150 6628.00p -0.150 6647.00p 0.150 6690.50p 0.150 6709.50p -0.150
+ 6753.00p -0.150 6772.00p 0.150 6815.50p 0.150 6834.50p -0.150 6878.00p -0.150 6897.00p 0.150
+ 6940.50p 0.150 6959.50p -0.150 7003.00p -0.150 7022.00p 0.150 7065.50p 0.150 7084.50p -0.150
+ 7128.00p -0.150 7147.00p 0.150 7190.50p 0.150 7209.50p -0.150 7253.00p -0.150 7272.00p 0.150
+ 7315.50p 0.150 7334.50p -0.150 7378.00p -0.150 7397.00p 0.150 7440.50p 0.150 7459.50p -0.150
+ 7503.00p -0.150 7522.00p 0.150 7565.50p 0.150 7584.50p -0.150 7628.00p -0.150 7647.00p 0.150
+ 7690.50p 0.150 7709.50p -0.150 7753.00p -0.150 7772.00p 0.150 7815.50p 0.150 7834.50p -0.150
+ 7878.00p -0.150 7897.00p 0.150 7940.50p 0.150 7959.50p -0.150 8003.00p -0.150 8022.00p 0.150
+ 8065.50p 0.150 8084.50p -0.150 8128.00p -0.150 8147.00p 0.150 8190.50p 0.150 8209.50p -0.150
+ 8253.00p -0.150 8272.00p 0.150 8315.50p 0.150 8334.50p -0.150 8378.00p -0.150 8397.00p 0.150)
rsp srcp srp 50
rsn srcn srn 50
csp srp clkinp 10n
csn srn clkinn 10n

* emulated decisions, changing 25 to 45 ps after the clock edge at the buffer pins
vdep dep dref
+ pwl(0.00p 0.000 1108.43p 0.000 1127.43p -0.300 1608.06p -0.300 1627.06p 0.000 1858.96p 0.000
+ 1877.96p -0.300 2099.10p -0.300 2118.10p 0.000 2225.89p 0.000 2244.89p -0.300 2359.52p -0.300
+ 2378.52p 0.000 2470.52p 0.000 2489.52p -0.300 2729.03p -0.300 2748.03p 0.000 2854.84p 0.000
+ 2873.84p -0.300 3222.15p -0.300 3241.15p 0.000 3348.47p 0.000 3367.47p -0.300 3469.56p -0.300
+ 3488.56p 0.000 3591.51p 0.000 3610.51p -0.300 3858.81p -0.300 3877.81p 0.000 4974.82p 0.000
+ 4993.82p -0.300 5103.06p -0.300 5122.06p 0.000 5228.20p 0.000 5247.20p -0.300 5466.74p -0.300
+ 5485.74p 0.000 5598.73p 0.000 5617.73p -0.300 5730.78p -0.300 5749.78p 0.000 5980.10p 0.000
+ 5999.10p -0.300 6600.97p -0.300 6619.97p 0.000 6841.43p 0.000 6860.43p -0.300 6966.11p -0.300
+ 6985.11p 0.000 7469.25p 0.000 7488.25p -0.300 7601.84p -0.300 7620.84p 0.000 7716.28p 0.000
+ 7735.28p -0.300 8215.92p -0.300 8234.92p 0.000 8346.71p 0.000 8365.71p -0.300)
vden den dref
+ pwl(0.00p -0.300 1108.43p -0.300 1127.43p 0.000 1608.06p 0.000 1627.06p -0.300 1858.96p -0.300
+ 1877.96p 0.000 2099.10p 0.000 2118.10p -0.300 2225.89p -0.300 2244.89p 0.000 2359.52p 0.000
+ 2378.52p -0.300 2470.52p -0.300 2489.52p 0.000 2729.03p 0.000 2748.03p -0.300 2854.84p -0.300
+ 2873.84p 0.000 3222.15p 0.000 3241.15p -0.300 3348.47p -0.300 3367.47p 0.000 3469.56p 0.000
+ 3488.56p -0.300 3591.51p -0.300 3610.51p 0.000 3858.81p 0.000 3877.81p -0.300 4974.82p -0.300
+ 4993.82p 0.000 5103.06p 0.000 5122.06p -0.300 5228.20p -0.300 5247.20p 0.000 5466.74p 0.000
+ 5485.74p -0.300 5598.73p -0.300 5617.73p 0.000 5730.78p 0.000 5749.78p -0.300 5980.10p -0.300
+ 5999.10p 0.000 6600.97p 0.000 6619.97p -0.300 6841.43p -0.300 6860.43p 0.000 6966.11p 0.000
+ 6985.11p -0.300 7469.25p -0.300 7488.25p 0.000 7601.84p 0.000 7620.84p -0.300 7716.28p -0.300
+ 7735.28p 0.000 8215.92p 0.000 8234.92p -0.300 8346.71p -0.300 8365.71p 0.000)
vdop dop dref
+ pwl(0.00p -0.300 544.23p -0.300 563.23p 0.000 906.83p 0.000 925.83p -0.300 1039.49p -0.300 1058.49p
+ 0.000 1153.79p 0.000 1172.79p -0.300 1545.08p -0.300 1564.08p 0.000 1909.36p 0.000 1928.36p -0.300
+ 2030.25p -0.300 2049.25p 0.000 2165.53p 0.000 2184.53p -0.300 2293.95p -0.300 2312.95p 0.000
+ 2545.26p 0.000 2564.26p -0.300 2668.94p -0.300 2687.94p 0.000 3289.47p 0.000 3308.47p -0.300
+ 3415.77p -0.300 3434.77p 0.000 3540.19p 0.000 3559.19p -0.300 3915.64p -0.300 3934.64p 0.000
+ 4670.86p 0.000 4689.86p -0.300 4781.23p -0.300 4800.23p 0.000 5041.02p 0.000 5060.02p -0.300
+ 5289.27p -0.300 5308.27p 0.000 5421.90p 0.000 5440.90p -0.300 5535.59p -0.300 5554.59p 0.000
+ 5658.06p 0.000 5677.06p -0.300 6160.61p -0.300 6179.61p 0.000 6280.67p 0.000 6299.67p -0.300
+ 6544.61p -0.300 6563.61p 0.000 6785.43p 0.000 6804.43p -0.300 6913.79p -0.300 6932.79p 0.000
+ 7032.30p 0.000 7051.30p -0.300 7157.95p -0.300 7176.95p 0.000 7284.60p 0.000 7303.60p -0.300
+ 7412.15p -0.300 7431.15p 0.000 7908.99p 0.000 7927.99p -0.300 8029.55p -0.300 8048.55p 0.000
+ 8168.26p 0.000 8187.26p -0.300)
vdon don dref
+ pwl(0.00p 0.000 544.23p 0.000 563.23p -0.300 906.83p -0.300 925.83p 0.000 1039.49p 0.000 1058.49p
+ -0.300 1153.79p -0.300 1172.79p 0.000 1545.08p 0.000 1564.08p -0.300 1909.36p -0.300 1928.36p 0.000
+ 2030.25p 0.000 2049.25p -0.300 2165.53p -0.300 2184.53p 0.000 2293.95p 0.000 2312.95p -0.300
+ 2545.26p -0.300 2564.26p 0.000 2668.94p 0.000 2687.94p -0.300 3289.47p -0.300 3308.47p 0.000
+ 3415.77p 0.000 3434.77p -0.300 3540.19p -0.300 3559.19p 0.000 3915.64p 0.000 3934.64p -0.300
+ 4670.86p -0.300 4689.86p 0.000 4781.23p 0.000 4800.23p -0.300 5041.02p -0.300 5060.02p 0.000
+ 5289.27p 0.000 5308.27p -0.300 5421.90p -0.300 5440.90p 0.000 5535.59p 0.000 5554.59p -0.300
+ 5658.06p -0.300 5677.06p 0.000 6160.61p 0.000 6179.61p -0.300 6280.67p -0.300 6299.67p 0.000
+ 6544.61p 0.000 6563.61p -0.300 6785.43p -0.300 6804.43p 0.000 6913.79p 0.000 6932.79p -0.300
+ 7032.30p -0.300 7051.30p 0.000 7157.95p 0.000 7176.95p -0.300 7284.60p -0.300 7303.60p 0.000
+ 7412.15p 0.000 7431.15p -0.300 7908.99p -0.300 7927.99p 0.000 8029.55p 0.000 8048.55p -0.300
+ 8168.26p -0.300 8187.26p 0.000)
verep erep dref
+ pwl(0.00p -0.300 483.63p -0.300 502.63p 0.000 595.88p 0.000 614.88p -0.300 857.16p -0.300 876.16p
+ 0.000 1094.24p 0.000 1113.24p -0.300 1358.18p -0.300 1377.18p 0.000 1473.01p 0.000 1492.01p -0.300
+ 1855.05p -0.300 1874.05p 0.000 1981.03p 0.000 2000.03p -0.300 2107.02p -0.300 2126.02p 0.000
+ 2347.91p 0.000 2366.91p -0.300 2466.78p -0.300 2485.78p 0.000 2730.65p 0.000 2749.65p -0.300
+ 2844.32p -0.300 2863.32p 0.000 3468.01p 0.000 3487.01p -0.300 3731.49p -0.300 3750.49p 0.000
+ 3853.39p 0.000 3872.39p -0.300 3979.92p -0.300 3998.92p 0.000 4234.28p 0.000 4253.28p -0.300
+ 4357.36p -0.300 4376.36p 0.000 4481.04p 0.000 4500.04p -0.300 4844.19p -0.300 4863.19p 0.000
+ 5473.06p 0.000 5492.06p -0.300 5716.17p -0.300 5735.17p 0.000 5857.39p 0.000 5876.39p -0.300
+ 6226.46p -0.300 6245.46p 0.000 6354.93p 0.000 6373.93p -0.300 6473.13p -0.300 6492.13p 0.000
+ 6848.25p 0.000 6867.25p -0.300 6968.26p -0.300 6987.26p 0.000 7235.36p 0.000 7254.36p -0.300
+ 7607.01p -0.300 7626.01p 0.000 7733.91p 0.000 7752.91p -0.300 7967.34p -0.300 7986.34p 0.000
+ 8110.26p 0.000 8129.26p -0.300 8217.84p -0.300 8236.84p 0.000 8344.04p 0.000 8363.04p -0.300)
veren eren dref
+ pwl(0.00p 0.000 483.63p 0.000 502.63p -0.300 595.88p -0.300 614.88p 0.000 857.16p 0.000 876.16p
+ -0.300 1094.24p -0.300 1113.24p 0.000 1358.18p 0.000 1377.18p -0.300 1473.01p -0.300 1492.01p 0.000
+ 1855.05p 0.000 1874.05p -0.300 1981.03p -0.300 2000.03p 0.000 2107.02p 0.000 2126.02p -0.300
+ 2347.91p -0.300 2366.91p 0.000 2466.78p 0.000 2485.78p -0.300 2730.65p -0.300 2749.65p 0.000
+ 2844.32p 0.000 2863.32p -0.300 3468.01p -0.300 3487.01p 0.000 3731.49p 0.000 3750.49p -0.300
+ 3853.39p -0.300 3872.39p 0.000 3979.92p 0.000 3998.92p -0.300 4234.28p -0.300 4253.28p 0.000
+ 4357.36p 0.000 4376.36p -0.300 4481.04p -0.300 4500.04p 0.000 4844.19p 0.000 4863.19p -0.300
+ 5473.06p -0.300 5492.06p 0.000 5716.17p 0.000 5735.17p -0.300 5857.39p -0.300 5876.39p 0.000
+ 6226.46p 0.000 6245.46p -0.300 6354.93p -0.300 6373.93p 0.000 6473.13p 0.000 6492.13p -0.300
+ 6848.25p -0.300 6867.25p 0.000 6968.26p 0.000 6987.26p -0.300 7235.36p -0.300 7254.36p 0.000
+ 7607.01p 0.000 7626.01p -0.300 7733.91p -0.300 7752.91p 0.000 7967.34p 0.000 7986.34p -0.300
+ 8110.26p -0.300 8129.26p 0.000 8217.84p 0.000 8236.84p -0.300 8344.04p -0.300 8363.04p 0.000)
verop erop dref
+ pwl(0.00p 0.000 411.93p 0.000 430.93p -0.300 656.81p -0.300 675.81p 0.000 796.29p 0.000 815.29p
+ -0.300 907.34p -0.300 926.34p 0.000 1154.35p 0.000 1173.35p -0.300 1403.65p -0.300 1422.65p 0.000
+ 1534.28p 0.000 1553.28p -0.300 1659.24p -0.300 1678.24p 0.000 1912.10p 0.000 1931.10p -0.300
+ 2172.91p -0.300 2191.91p 0.000 2295.77p 0.000 2314.77p -0.300 2421.33p -0.300 2440.33p 0.000
+ 2660.88p 0.000 2679.88p -0.300 2782.54p -0.300 2801.54p 0.000 3662.68p 0.000 3681.68p -0.300
+ 3916.40p -0.300 3935.40p 0.000 4033.32p 0.000 4052.32p -0.300 4283.66p -0.300 4302.66p 0.000
+ 4918.82p 0.000 4937.82p -0.300 5045.47p -0.300 5064.47p 0.000 5156.59p 0.000 5175.59p -0.300
+ 5280.73p -0.300 5299.73p 0.000 5671.83p 0.000 5690.83p -0.300 5782.61p -0.300 5801.61p 0.000
+ 6032.16p 0.000 6051.16p -0.300 6163.13p -0.300 6182.13p 0.000 6528.81p 0.000 6547.81p -0.300
+ 6659.31p -0.300 6678.31p 0.000 6790.00p 0.000 6809.00p -0.300 7295.62p -0.300 7314.62p 0.000
+ 7418.22p 0.000 7437.22p -0.300 8167.71p -0.300 8186.71p 0.000)
veron eron dref
+ pwl(0.00p -0.300 411.93p -0.300 430.93p 0.000 656.81p 0.000 675.81p -0.300 796.29p -0.300 815.29p
+ 0.000 907.34p 0.000 926.34p -0.300 1154.35p -0.300 1173.35p 0.000 1403.65p 0.000 1422.65p -0.300
+ 1534.28p -0.300 1553.28p 0.000 1659.24p 0.000 1678.24p -0.300 1912.10p -0.300 1931.10p 0.000
+ 2172.91p 0.000 2191.91p -0.300 2295.77p -0.300 2314.77p 0.000 2421.33p 0.000 2440.33p -0.300
+ 2660.88p -0.300 2679.88p 0.000 2782.54p 0.000 2801.54p -0.300 3662.68p -0.300 3681.68p 0.000
+ 3916.40p 0.000 3935.40p -0.300 4033.32p -0.300 4052.32p 0.000 4283.66p 0.000 4302.66p -0.300
+ 4918.82p -0.300 4937.82p 0.000 5045.47p 0.000 5064.47p -0.300 5156.59p -0.300 5175.59p 0.000
+ 5280.73p 0.000 5299.73p -0.300 5671.83p -0.300 5690.83p 0.000 5782.61p 0.000 5801.61p -0.300
+ 6032.16p -0.300 6051.16p 0.000 6163.13p 0.000 6182.13p -0.300 6528.81p -0.300 6547.81p 0.000
+ 6659.31p 0.000 6678.31p -0.300 6790.00p -0.300 6809.00p 0.000 7295.62p 0.000 7314.62p -0.300
+ 7418.22p -0.300 7437.22p 0.000 8167.71p 0.000 8186.71p -0.300)

* clock buffer and dividers
* The 4 to 2 GHz divider runs on the even 4 GHz phase, so its edges fall where the even decision is centred.
xck clkinp clkinn ckep cken ckop ckon ckdp ckdn vbn vcc 0 clk_buf
xdiv4 ckdp ckdn c4ip c4in c4qp c4qn c4dp c4dn vbn vcc 0 cml_div2 fu=3
xdiv2 c4qp c4qn c2ip c2in c2qp c2qn c2dp c2dn vbn vcc 0 cml_div2 fu=3

* demultiplexers, even half on q4 and odd half on inverted i4
* Inverting i4 puts the odd half's bits 4m..4m+3 on the same 2 GHz edge as the even half's.
xdme dep den c4qp c4qn c2qp c2qn e0p e0n e1p e1n e2p e2n e3p e3n vbn vcc 0 demux_1to4
xdmo dop don c4in c4ip c2qp c2qn o0p o0n o1p o1n o2p o2n o3p o3n vbn vcc 0 demux_1to4

* even error sub-sampler, samples on the rising edge of q2
xsem erep eren c2qn c2qp sem1p sem1n vbn vcc 0 cml_latch units=4
xses sem1p sem1n c2qp c2qn sep sen vbn vcc 0 cml_latch units=4

* odd error sub-sampler, retimed on the odd 4 GHz phase, sampled on the falling edge of i2
* Every 2 GHz edge lands where the odd decision changes, so a latch on the odd 4 GHz clock holds the bit first.
xsor erop eron c4in c4ip sorp sorn vbn vcc 0 cml_latch units=4
xsom sorp sorn c2ip c2in som1p som1n vbn vcc 0 cml_latch units=4
xsos som1p som1n c2in c2ip sop son vbn vcc 0 cml_latch units=4

* slicer, hold and error-hold clock pins, 10 fF of wire a branch
xle0 dref dlow ckep cken le0p le0n vbn vcc 0 cml_latch units=8
xle1 dref dlow ckep cken le1p le1n vbn vcc 0 cml_latch units=8
xle2 dref dlow ckep cken le2p le2n vbn vcc 0 cml_latch units=8
xle3 dref dlow ckep cken le3p le3n vbn vcc 0 cml_latch units=8
xle4 dref dlow ckep cken le4p le4n vbn vcc 0 cml_latch units=8
cwckep ckep 0 50f
cwcken cken 0 50f
xlo0 dref dlow ckop ckon lo0p lo0n vbn vcc 0 cml_latch units=8
xlo1 dref dlow ckop ckon lo1p lo1n vbn vcc 0 cml_latch units=8
xlo2 dref dlow ckop ckon lo2p lo2n vbn vcc 0 cml_latch units=8
xlo3 dref dlow ckop ckon lo3p lo3n vbn vcc 0 cml_latch units=8
xlo4 dref dlow ckop ckon lo4p lo4n vbn vcc 0 cml_latch units=8
cwckop ckop 0 50f
cwckon ckon 0 50f
cwckdp ckdp 0 10f
cwckdn ckdn 0 10f
* 4 GHz and 2 GHz wire, 10 fF a branch
cw4ip c4ip 0 10f
cw4in c4in 0 10f
cw4qp c4qp 0 20f
cw4qn c4qn 0 20f
cw2ip c2ip 0 20f
cw2in c2in 0 20f
cw2qp c2qp 0 40f
cw2qn c2qn 0 40f
* clock converter input
cwcvp c2ip 0 15f
cwcvn c2in 0 15f

* divider start-up state, swap each pair of values for the other state
.ic v(xdiv4.mp)=2.2 v(xdiv4.mn)=2.5 v(c4dp)=2.2 v(c4dn)=2.5 v(xdiv2.mp)=2.2 v(xdiv2.mn)=2.5 v(c2dp)=2.2 v(c2dn)=2.5
.tran 1p 8.50n
.control
run
set wr_singlescale
set wr_vecnames
let d_e0 = v(e0p)-v(e0n)
let d_e1 = v(e1p)-v(e1n)
let d_e2 = v(e2p)-v(e2n)
let d_e3 = v(e3p)-v(e3n)
let d_o0 = v(o0p)-v(o0n)
let d_o1 = v(o1p)-v(o1n)
let d_o2 = v(o2p)-v(o2n)
let d_o3 = v(o3p)-v(o3n)
let d_se = v(sep)-v(sen)
let d_so = v(sop)-v(son)
let c_in = v(clkinp)-v(clkinn)
let c_e = v(ckep)-v(cken)
let c_4i = v(c4ip)-v(c4in)
let c_4q = v(c4qp)-v(c4qn)
let c_2i = v(c2ip)-v(c2in)
let c_2q = v(c2qp)-v(c2qn)
let i_cc = -i(vcc)
wrdata clock_demux.txt d_e0 d_e1 d_e2 d_e3 d_o0 d_o1 d_o2 d_o3 d_se d_so c_in c_e c_4i c_4q c_2i c_2q i_cc
.endc
.end
