magic
tech sky130A
magscale 1 2
timestamp 1797459148
<< checkpaint >>
rect -1448 -1260 8620 5211
rect -860 -1760 8019 -1260
rect 72 -1796 5643 -1760
<< nwell >>
rect 250 2954 1667 3769
rect 2593 2954 4579 3769
rect 5505 2954 6922 3769
<< psubdiff >>
rect -188 3927 7360 3951
rect -188 24 -164 3927
rect -130 3869 7302 3893
rect -130 82 -106 3869
rect 1826 3709 2434 3733
rect 1826 3675 1850 3709
rect 2410 3675 2434 3709
rect 1826 3651 2434 3675
rect 4738 3709 5346 3733
rect 4738 3675 4762 3709
rect 5322 3675 5346 3709
rect 4738 3651 5346 3675
rect 163 276 1062 300
rect 163 242 187 276
rect 1038 242 1062 276
rect 163 218 1062 242
rect 1765 276 5407 300
rect 1765 242 1789 276
rect 5383 242 5407 276
rect 1765 218 5407 242
rect 6110 276 7009 300
rect 6110 242 6134 276
rect 6985 242 7009 276
rect 6110 218 7009 242
rect 7278 82 7302 3869
rect -130 58 7302 82
rect 7336 24 7360 3927
rect -188 0 7360 24
<< nsubdiff >>
rect 359 3709 1558 3733
rect 359 3675 383 3709
rect 1534 3675 1558 3709
rect 359 3651 1558 3675
rect 2702 3709 4470 3733
rect 2702 3675 2726 3709
rect 4446 3675 4470 3709
rect 2702 3651 4470 3675
rect 5614 3709 6813 3733
rect 5614 3675 5638 3709
rect 6789 3675 6813 3709
rect 5614 3651 6813 3675
<< psubdiffcont >>
rect -164 3893 7336 3927
rect -164 58 -130 3893
rect 1850 3675 2410 3709
rect 4762 3675 5322 3709
rect 187 242 1038 276
rect 1789 242 5383 276
rect 6134 242 6985 276
rect 7302 58 7336 3893
rect -164 24 7336 58
<< nsubdiffcont >>
rect 383 3675 1534 3709
rect 2726 3675 4446 3709
rect 5638 3675 6789 3709
<< locali >>
rect -172 3935 -122 3943
rect 7294 3935 7344 3943
rect -180 3927 7352 3935
rect -180 3885 -164 3927
rect -172 66 -164 3885
rect -180 24 -164 66
rect -130 3885 7302 3893
rect -130 66 -122 3885
rect 367 3709 1550 3717
rect 367 3675 383 3709
rect 1534 3675 1550 3709
rect 367 3667 1550 3675
rect 1834 3709 2426 3717
rect 1834 3675 1850 3709
rect 2410 3675 2426 3709
rect 1834 3667 2426 3675
rect 2710 3709 4462 3717
rect 2710 3675 2726 3709
rect 4446 3675 4462 3709
rect 2710 3667 4462 3675
rect 4746 3709 5338 3717
rect 4746 3675 4762 3709
rect 5322 3675 5338 3709
rect 4746 3667 5338 3675
rect 5622 3709 6805 3717
rect 5622 3675 5638 3709
rect 6789 3675 6805 3709
rect 5622 3667 6805 3675
rect 415 3538 672 3572
rect 810 3538 1067 3572
rect 415 3044 449 3538
rect 810 3044 844 3538
rect 2123 3529 2380 3563
rect 4888 3529 5049 3563
rect 6105 3538 6362 3572
rect 6596 3538 6757 3572
rect 1866 3219 1989 3253
rect 2123 3053 2157 3529
rect 3083 3310 3206 3344
rect 3966 3310 4089 3344
rect 5015 3053 5049 3529
rect 5183 3219 5306 3253
rect 449 3010 576 3044
rect 844 3010 1163 3044
rect 1335 3010 1458 3044
rect 2157 3019 2284 3053
rect 2792 3010 2915 3044
rect 3374 3010 3497 3044
rect 3675 3010 3798 3044
rect 4257 3010 4380 3044
rect 4792 3019 5015 3053
rect 6328 3044 6362 3538
rect 6723 3044 6757 3538
rect 5714 3010 5837 3044
rect 6009 3010 6328 3044
rect 6500 3010 6723 3044
rect 1805 1098 2028 1132
rect 2200 1098 2323 1132
rect 2601 1098 2920 1132
rect 203 898 326 932
rect 494 898 717 932
rect 460 422 494 898
rect 889 698 1012 732
rect 1771 422 1805 1098
rect 2920 422 2954 1098
rect 460 388 621 422
rect 1771 388 1932 422
rect 2505 388 2954 422
rect 3078 1098 3493 1132
rect 3775 1098 4094 1132
rect 3044 422 3078 1098
rect 4094 422 4128 1098
rect 3044 388 3397 422
rect 3679 388 4128 422
rect 4252 1098 4667 1132
rect 4849 1098 4972 1132
rect 5240 1098 5367 1132
rect 4218 422 4252 1098
rect 5367 422 5401 1098
rect 6551 898 6678 932
rect 6846 898 6969 932
rect 6160 698 6283 732
rect 6678 422 6712 898
rect 4218 388 4571 422
rect 5144 388 5401 422
rect 6455 388 6712 422
rect 171 276 1054 284
rect 171 242 187 276
rect 1038 242 1054 276
rect 171 234 1054 242
rect 1773 276 5399 284
rect 1773 242 1789 276
rect 5383 242 5399 276
rect 1773 234 5399 242
rect 6118 276 7001 284
rect 6118 242 6134 276
rect 6985 242 7001 276
rect 6118 234 7001 242
rect 7294 66 7302 3885
rect -130 58 7302 66
rect 7336 3885 7352 3927
rect 7336 66 7344 3885
rect 7336 24 7352 66
rect -180 16 7352 24
rect -172 8 -122 16
rect 7294 8 7344 16
<< viali >>
rect -164 3893 7336 3927
rect -164 58 -130 3893
rect 383 3675 1534 3709
rect 1850 3675 2410 3709
rect 2726 3675 4446 3709
rect 4762 3675 5322 3709
rect 5638 3675 6789 3709
rect 1832 3219 1866 3253
rect 3049 3310 3083 3344
rect 4089 3310 4123 3344
rect 5306 3219 5340 3253
rect 415 3010 449 3044
rect 810 3010 844 3044
rect 1301 3010 1335 3044
rect 2123 3019 2157 3053
rect 2758 3010 2792 3044
rect 3340 3010 3374 3044
rect 3798 3010 3832 3044
rect 4380 3010 4414 3044
rect 5015 3019 5049 3053
rect 5837 3010 5871 3044
rect 6328 3010 6362 3044
rect 6723 3010 6757 3044
rect 1771 1098 1805 1132
rect 2166 1098 2200 1132
rect 2920 1098 2954 1132
rect 169 898 203 932
rect 460 898 494 932
rect 855 698 889 732
rect 3044 1098 3078 1132
rect 4094 1098 4128 1132
rect 4218 1098 4252 1132
rect 4972 1098 5006 1132
rect 5367 1098 5401 1132
rect 6678 898 6712 932
rect 6969 898 7003 932
rect 6283 698 6317 732
rect 187 242 1038 276
rect 1789 242 5383 276
rect 6134 242 6985 276
rect 7302 58 7336 3893
rect -164 24 7336 58
<< metal1 >>
rect -176 3927 7348 3939
rect -176 2928 -164 3927
rect -130 3881 7302 3893
rect -130 2928 -118 3881
rect 1905 3721 1951 3881
rect 5221 3721 5267 3881
rect 371 3718 1546 3721
rect 368 3666 374 3718
rect 426 3709 1491 3718
rect 426 3666 1491 3675
rect 1543 3666 1549 3718
rect 1838 3709 2422 3721
rect 2714 3718 4458 3721
rect 1838 3675 1850 3709
rect 2410 3675 2422 3709
rect 371 3663 1546 3666
rect 1838 3663 2422 3675
rect 2711 3666 2717 3718
rect 2769 3709 4403 3718
rect 2769 3666 4403 3675
rect 4455 3666 4461 3718
rect 4750 3709 5334 3721
rect 5626 3718 6801 3721
rect 4750 3675 4762 3709
rect 5322 3675 5334 3709
rect 2714 3663 4458 3666
rect 4750 3663 5334 3675
rect 5623 3666 5629 3718
rect 5681 3709 6746 3718
rect 5681 3666 6746 3675
rect 6798 3666 6804 3718
rect 5626 3663 6801 3666
rect 488 3091 534 3663
rect -176 2876 -173 2928
rect -121 2876 -118 2928
rect -176 2760 -164 2876
rect -130 2760 -118 2876
rect -176 2708 -173 2760
rect -121 2708 -118 2760
rect -176 2592 -164 2708
rect -130 2592 -118 2708
rect -176 2540 -173 2592
rect -121 2540 -118 2592
rect -176 2340 -164 2540
rect -130 2340 -118 2540
rect 409 3044 455 3056
rect 409 3010 415 3044
rect 449 3010 455 3044
rect 409 2514 455 3010
rect 160 2508 212 2514
rect 160 2450 212 2456
rect 406 2508 503 2514
rect 406 2450 503 2456
rect -176 2288 -173 2340
rect -121 2288 -118 2340
rect -176 2088 -164 2288
rect -130 2088 -118 2288
rect -176 2036 -173 2088
rect -121 2036 -118 2088
rect -176 1920 -164 2036
rect -130 1920 -118 2036
rect -176 1868 -173 1920
rect -121 1868 -118 1920
rect -176 1668 -164 1868
rect -130 1668 -118 1868
rect -176 1616 -173 1668
rect -121 1616 -118 1668
rect -176 1416 -164 1616
rect -130 1416 -118 1616
rect -176 1364 -173 1416
rect -121 1364 -118 1416
rect -176 24 -164 1364
rect -130 70 -118 1364
rect 163 932 209 2450
rect 327 2424 379 2430
rect 327 2366 379 2372
rect 163 898 169 932
rect 203 898 209 932
rect 163 886 209 898
rect 242 288 288 860
rect 330 460 376 2366
rect 454 932 500 2450
rect 584 2430 630 3491
rect 680 3091 726 3663
rect 883 3091 929 3663
rect 804 3044 850 3056
rect 804 3010 810 3044
rect 844 3010 850 3044
rect 804 2430 850 3010
rect 581 2424 633 2430
rect 581 2366 633 2372
rect 801 2424 853 2430
rect 801 2366 853 2372
rect 626 2256 678 2262
rect 626 2198 678 2204
rect 846 2256 898 2262
rect 846 2198 898 2204
rect 454 898 460 932
rect 494 898 500 932
rect 454 886 500 898
rect 533 288 579 860
rect 629 460 675 2198
rect 725 288 771 860
rect 849 732 895 2198
rect 979 2178 1025 3491
rect 1075 3091 1121 3663
rect 1171 2178 1217 3491
rect 1374 3091 1420 3663
rect 1295 3044 1341 3056
rect 1295 3010 1301 3044
rect 1335 3010 1341 3044
rect 1295 2262 1341 3010
rect 1292 2256 1344 2262
rect 1292 2198 1344 2204
rect 1462 2178 1508 3491
rect 1905 3291 1951 3663
rect 1826 3253 1872 3265
rect 1826 3219 1832 3253
rect 1866 3219 1872 3253
rect 1826 2682 1872 3219
rect 1823 2676 1875 2682
rect 1823 2618 1875 2624
rect 1993 2514 2039 3491
rect 2117 3053 2163 3065
rect 2117 3019 2123 3053
rect 2157 3019 2163 3053
rect 2117 2850 2163 3019
rect 2114 2844 2166 2850
rect 2114 2786 2166 2792
rect 2117 2624 2163 2786
rect 1990 2508 2042 2514
rect 1990 2450 2042 2456
rect 976 2172 1065 2178
rect 976 2114 1065 2120
rect 1168 2172 1220 2178
rect 1168 2114 1220 2120
rect 1459 2172 1511 2178
rect 1459 2114 1511 2120
rect 849 698 855 732
rect 889 698 895 732
rect 849 686 895 698
rect 928 288 974 660
rect 1016 460 1062 2114
rect 1762 2004 1814 2010
rect 1762 1946 1814 1952
rect 1765 1132 1811 1946
rect 2196 1758 2242 3491
rect 2292 2682 2338 3491
rect 2289 2676 2341 2682
rect 2289 2618 2341 2624
rect 2388 1758 2434 3491
rect 2831 3091 2877 3663
rect 2752 3044 2798 3056
rect 2752 3010 2758 3044
rect 2792 3010 2798 3044
rect 2752 2682 2798 3010
rect 2749 2676 2801 2682
rect 2749 2618 2801 2624
rect 2919 2514 2965 3491
rect 3122 3391 3168 3663
rect 3043 3344 3089 3356
rect 3043 3310 3049 3344
rect 3083 3310 3089 3344
rect 2916 2508 2968 2514
rect 2916 2450 2968 2456
rect 3043 2010 3089 3310
rect 3210 2682 3256 3491
rect 3413 3091 3459 3663
rect 3334 3044 3380 3056
rect 3334 3010 3340 3044
rect 3374 3010 3380 3044
rect 3334 2850 3380 3010
rect 3331 2844 3383 2850
rect 3331 2786 3383 2792
rect 3207 2676 3259 2682
rect 3334 2624 3380 2786
rect 3501 2682 3547 3491
rect 3625 2850 3671 3491
rect 3713 3091 3759 3663
rect 3792 3044 3838 3056
rect 3792 3010 3798 3044
rect 3832 3010 3838 3044
rect 3622 2844 3674 2850
rect 3622 2786 3674 2792
rect 3498 2676 3550 2682
rect 3625 2624 3671 2786
rect 3792 2682 3838 3010
rect 3916 2850 3962 3491
rect 4004 3391 4050 3663
rect 4083 3344 4129 3356
rect 4083 3310 4089 3344
rect 4123 3310 4129 3344
rect 3913 2844 3965 2850
rect 3913 2786 3965 2792
rect 3789 2676 3841 2682
rect 3916 2624 3962 2786
rect 3207 2618 3259 2624
rect 3498 2618 3550 2624
rect 3789 2618 3841 2624
rect 4083 2010 4129 3310
rect 4207 2514 4253 3491
rect 4295 3091 4341 3663
rect 4374 3044 4420 3056
rect 4374 3010 4380 3044
rect 4414 3010 4420 3044
rect 4374 2850 4420 3010
rect 4371 2844 4423 2850
rect 4371 2786 4423 2792
rect 4374 2624 4420 2786
rect 4204 2508 4256 2514
rect 4204 2450 4256 2456
rect 3040 2004 3092 2010
rect 3040 1946 3092 1952
rect 4080 2004 4132 2010
rect 4080 1946 4132 1952
rect 4738 1842 4784 3491
rect 4834 2850 4880 3491
rect 4831 2844 4883 2850
rect 4831 2786 4883 2792
rect 4834 2624 4880 2786
rect 4930 1842 4976 3491
rect 5009 3053 5055 3065
rect 5009 3019 5015 3053
rect 5049 3019 5055 3053
rect 5009 2682 5055 3019
rect 5006 2676 5058 2682
rect 5006 2618 5058 2624
rect 5133 2514 5179 3491
rect 5221 3291 5267 3663
rect 5300 3253 5346 3265
rect 5300 3219 5306 3253
rect 5340 3219 5346 3253
rect 5300 2850 5346 3219
rect 5297 2844 5349 2850
rect 5297 2786 5349 2792
rect 5300 2624 5346 2786
rect 5130 2508 5182 2514
rect 5130 2450 5182 2456
rect 5664 2262 5710 3491
rect 5752 3091 5798 3663
rect 5831 3044 5877 3056
rect 5831 3010 5837 3044
rect 5871 3010 5877 3044
rect 5661 2256 5713 2262
rect 5661 2198 5713 2204
rect 5831 2178 5877 3010
rect 5955 2262 6001 3491
rect 6051 3091 6097 3663
rect 6147 2262 6193 3491
rect 6243 3091 6289 3663
rect 6446 3091 6492 3663
rect 6322 3044 6368 3056
rect 6322 3010 6328 3044
rect 6362 3010 6368 3044
rect 6322 2430 6368 3010
rect 6542 2430 6588 3491
rect 6638 3091 6684 3663
rect 6717 3044 6763 3056
rect 6717 3010 6723 3044
rect 6757 3010 6763 3044
rect 6717 2514 6763 3010
rect 7290 2928 7302 3881
rect 7336 2928 7348 3927
rect 7290 2876 7293 2928
rect 7345 2876 7348 2928
rect 7290 2760 7302 2876
rect 7336 2760 7348 2876
rect 7290 2708 7293 2760
rect 7345 2708 7348 2760
rect 7290 2592 7302 2708
rect 7336 2592 7348 2708
rect 7290 2540 7293 2592
rect 7345 2540 7348 2592
rect 6669 2508 6766 2514
rect 6669 2450 6766 2456
rect 6960 2508 7012 2514
rect 6960 2450 7012 2456
rect 6319 2424 6371 2430
rect 6319 2366 6371 2372
rect 6539 2424 6591 2430
rect 6539 2366 6591 2372
rect 5952 2256 6004 2262
rect 5952 2198 6004 2204
rect 6107 2256 6196 2262
rect 6107 2198 6196 2204
rect 5828 2172 5880 2178
rect 5828 2114 5880 2120
rect 5358 2004 5410 2010
rect 5358 1946 5410 1952
rect 3210 1836 3262 1842
rect 2547 1758 2593 1836
rect 2739 1758 2785 1836
rect 3210 1778 3262 1784
rect 3402 1836 3454 1842
rect 3402 1778 3454 1784
rect 3718 1836 3770 1842
rect 3718 1778 3770 1784
rect 3910 1836 3962 1842
rect 4735 1836 4787 1842
rect 3910 1778 3962 1784
rect 2193 1752 2245 1758
rect 2193 1694 2245 1700
rect 2385 1752 2437 1758
rect 2385 1694 2437 1700
rect 2544 1752 2596 1758
rect 2544 1694 2596 1700
rect 2736 1752 2788 1758
rect 2736 1694 2788 1700
rect 2157 1416 2209 1422
rect 2157 1358 2209 1364
rect 1937 1266 1989 1272
rect 1937 1208 1989 1214
rect 1765 1098 1771 1132
rect 1805 1098 1811 1132
rect 1765 1086 1811 1098
rect 1844 288 1890 1060
rect 1940 460 1986 1208
rect 2160 1132 2206 1358
rect 2448 1266 2500 1272
rect 2448 1208 2500 1214
rect 2160 1098 2166 1132
rect 2200 1098 2206 1132
rect 2160 1086 2206 1098
rect 2036 288 2082 1060
rect 2239 288 2285 1060
rect 2327 288 2373 1060
rect 2451 460 2497 1208
rect 2547 460 2593 1694
rect 2640 1266 2692 1272
rect 2640 1208 2692 1214
rect 2643 460 2689 1208
rect 2739 460 2785 1694
rect 3035 1584 3087 1590
rect 2914 1506 2960 1584
rect 3035 1526 3087 1532
rect 2911 1500 2963 1506
rect 2911 1442 2963 1448
rect 2832 1266 2884 1272
rect 2832 1208 2884 1214
rect 2835 460 2881 1208
rect 2914 1132 2960 1442
rect 2914 1098 2920 1132
rect 2954 1098 2960 1132
rect 2914 1086 2960 1098
rect 3038 1132 3084 1526
rect 3114 1266 3166 1272
rect 3114 1208 3166 1214
rect 3038 1098 3044 1132
rect 3078 1098 3084 1132
rect 3038 1086 3084 1098
rect 3117 460 3163 1208
rect 3213 460 3259 1778
rect 3306 1266 3358 1272
rect 3306 1208 3358 1214
rect 3309 460 3355 1208
rect 3405 460 3451 1778
rect 3498 1266 3550 1272
rect 3498 1208 3550 1214
rect 3622 1266 3674 1272
rect 3622 1208 3674 1214
rect 3501 460 3547 1208
rect 3625 460 3671 1208
rect 3721 460 3767 1778
rect 3814 1266 3866 1272
rect 3814 1208 3866 1214
rect 3817 460 3863 1208
rect 3913 460 3959 1778
rect 4387 1758 4433 1836
rect 4579 1758 4625 1836
rect 4735 1778 4787 1784
rect 4927 1836 4979 1842
rect 4927 1778 4979 1784
rect 4384 1752 4436 1758
rect 4384 1694 4436 1700
rect 4576 1752 4628 1758
rect 4738 1700 4784 1778
rect 4930 1700 4976 1778
rect 4576 1694 4628 1700
rect 4085 1584 4137 1590
rect 4085 1526 4137 1532
rect 4006 1266 4058 1272
rect 4006 1208 4058 1214
rect 4009 460 4055 1208
rect 4088 1132 4134 1526
rect 4212 1506 4258 1584
rect 4209 1500 4261 1506
rect 4209 1442 4261 1448
rect 4088 1098 4094 1132
rect 4128 1098 4134 1132
rect 4088 1086 4134 1098
rect 4212 1132 4258 1442
rect 4288 1266 4340 1272
rect 4288 1208 4340 1214
rect 4212 1098 4218 1132
rect 4252 1098 4258 1132
rect 4212 1086 4258 1098
rect 4291 460 4337 1208
rect 4387 460 4433 1694
rect 4480 1266 4532 1272
rect 4480 1208 4532 1214
rect 4483 460 4529 1208
rect 4579 460 4625 1694
rect 4963 1416 5015 1422
rect 4963 1358 5015 1364
rect 4672 1266 4724 1272
rect 4672 1208 4724 1214
rect 4675 460 4721 1208
rect 4966 1132 5012 1358
rect 5183 1266 5235 1272
rect 5183 1208 5235 1214
rect 4966 1098 4972 1132
rect 5006 1098 5012 1132
rect 4966 1086 5012 1098
rect 4799 288 4845 1060
rect 4887 288 4933 1060
rect 5090 288 5136 1060
rect 5186 460 5232 1208
rect 5361 1132 5407 1946
rect 5361 1098 5367 1132
rect 5401 1098 5407 1132
rect 5361 1086 5407 1098
rect 5282 288 5328 1060
rect 6110 460 6156 2198
rect 6274 2172 6326 2178
rect 6274 2114 6326 2120
rect 6494 2172 6546 2178
rect 6494 2114 6546 2120
rect 6277 732 6323 2114
rect 6277 698 6283 732
rect 6317 698 6323 732
rect 6277 686 6323 698
rect 6198 288 6244 660
rect 6401 288 6447 860
rect 6497 460 6543 2114
rect 6672 932 6718 2450
rect 6793 2424 6845 2430
rect 6793 2366 6845 2372
rect 6672 898 6678 932
rect 6712 898 6718 932
rect 6672 886 6718 898
rect 6593 288 6639 860
rect 6796 460 6842 2366
rect 6963 932 7009 2450
rect 6963 898 6969 932
rect 7003 898 7009 932
rect 6963 886 7009 898
rect 7290 2340 7302 2540
rect 7336 2340 7348 2540
rect 7290 2288 7293 2340
rect 7345 2288 7348 2340
rect 7290 2088 7302 2288
rect 7336 2088 7348 2288
rect 7290 2036 7293 2088
rect 7345 2036 7348 2088
rect 7290 1920 7302 2036
rect 7336 1920 7348 2036
rect 7290 1868 7293 1920
rect 7345 1868 7348 1920
rect 7290 1668 7302 1868
rect 7336 1668 7348 1868
rect 7290 1616 7293 1668
rect 7345 1616 7348 1668
rect 7290 1416 7302 1616
rect 7336 1416 7348 1616
rect 7290 1364 7293 1416
rect 7345 1364 7348 1416
rect 6884 288 6930 860
rect 175 276 1050 288
rect 175 242 187 276
rect 1038 242 1050 276
rect 175 230 1050 242
rect 1777 276 5395 288
rect 1777 242 1789 276
rect 5383 242 5395 276
rect 1777 230 5395 242
rect 6122 276 6997 288
rect 6122 242 6134 276
rect 6985 242 6997 276
rect 6122 230 6997 242
rect 242 70 288 230
rect 533 70 579 230
rect 725 70 771 230
rect 928 70 974 230
rect 1844 70 1890 230
rect 2036 70 2082 230
rect 2239 70 2285 230
rect 2327 70 2373 230
rect 4799 70 4845 230
rect 4887 70 4933 230
rect 5090 70 5136 230
rect 5282 70 5328 230
rect 6198 70 6244 230
rect 6401 70 6447 230
rect 6593 70 6639 230
rect 6884 70 6930 230
rect 7290 70 7302 1364
rect -130 58 7302 70
rect 7336 24 7348 1364
rect -176 12 7348 24
<< via1 >>
rect 374 3709 426 3718
rect 1491 3709 1543 3718
rect 374 3675 383 3709
rect 383 3675 426 3709
rect 1491 3675 1534 3709
rect 1534 3675 1543 3709
rect 374 3666 426 3675
rect 1491 3666 1543 3675
rect 2717 3709 2769 3718
rect 4403 3709 4455 3718
rect 2717 3675 2726 3709
rect 2726 3675 2769 3709
rect 4403 3675 4446 3709
rect 4446 3675 4455 3709
rect 2717 3666 2769 3675
rect 4403 3666 4455 3675
rect 5629 3709 5681 3718
rect 6746 3709 6798 3718
rect 5629 3675 5638 3709
rect 5638 3675 5681 3709
rect 6746 3675 6789 3709
rect 6789 3675 6798 3709
rect 5629 3666 5681 3675
rect 6746 3666 6798 3675
rect -173 2876 -164 2928
rect -164 2876 -130 2928
rect -130 2876 -121 2928
rect -173 2708 -164 2760
rect -164 2708 -130 2760
rect -130 2708 -121 2760
rect -173 2540 -164 2592
rect -164 2540 -130 2592
rect -130 2540 -121 2592
rect 160 2456 212 2508
rect 406 2456 503 2508
rect -173 2288 -164 2340
rect -164 2288 -130 2340
rect -130 2288 -121 2340
rect -173 2036 -164 2088
rect -164 2036 -130 2088
rect -130 2036 -121 2088
rect -173 1868 -164 1920
rect -164 1868 -130 1920
rect -130 1868 -121 1920
rect -173 1616 -164 1668
rect -164 1616 -130 1668
rect -130 1616 -121 1668
rect -173 1364 -164 1416
rect -164 1364 -130 1416
rect -130 1364 -121 1416
rect 327 2372 379 2424
rect 581 2372 633 2424
rect 801 2372 853 2424
rect 626 2204 678 2256
rect 846 2204 898 2256
rect 1292 2204 1344 2256
rect 1823 2624 1875 2676
rect 2114 2792 2166 2844
rect 1990 2456 2042 2508
rect 976 2120 1065 2172
rect 1168 2120 1220 2172
rect 1459 2120 1511 2172
rect 1762 1952 1814 2004
rect 2289 2624 2341 2676
rect 2749 2624 2801 2676
rect 2916 2456 2968 2508
rect 3331 2792 3383 2844
rect 3207 2624 3259 2676
rect 3622 2792 3674 2844
rect 3498 2624 3550 2676
rect 3913 2792 3965 2844
rect 3789 2624 3841 2676
rect 4371 2792 4423 2844
rect 4204 2456 4256 2508
rect 3040 1952 3092 2004
rect 4080 1952 4132 2004
rect 4831 2792 4883 2844
rect 5006 2624 5058 2676
rect 5297 2792 5349 2844
rect 5130 2456 5182 2508
rect 5661 2204 5713 2256
rect 7293 2876 7302 2928
rect 7302 2876 7336 2928
rect 7336 2876 7345 2928
rect 7293 2708 7302 2760
rect 7302 2708 7336 2760
rect 7336 2708 7345 2760
rect 7293 2540 7302 2592
rect 7302 2540 7336 2592
rect 7336 2540 7345 2592
rect 6669 2456 6766 2508
rect 6960 2456 7012 2508
rect 6319 2372 6371 2424
rect 6539 2372 6591 2424
rect 5952 2204 6004 2256
rect 6107 2204 6196 2256
rect 5828 2120 5880 2172
rect 5358 1952 5410 2004
rect 3210 1784 3262 1836
rect 3402 1784 3454 1836
rect 3718 1784 3770 1836
rect 3910 1784 3962 1836
rect 2193 1700 2245 1752
rect 2385 1700 2437 1752
rect 2544 1700 2596 1752
rect 2736 1700 2788 1752
rect 2157 1364 2209 1416
rect 1937 1214 1989 1266
rect 2448 1214 2500 1266
rect 2640 1214 2692 1266
rect 3035 1532 3087 1584
rect 2911 1448 2963 1500
rect 2832 1214 2884 1266
rect 3114 1214 3166 1266
rect 3306 1214 3358 1266
rect 3498 1214 3550 1266
rect 3622 1214 3674 1266
rect 3814 1214 3866 1266
rect 4735 1784 4787 1836
rect 4927 1784 4979 1836
rect 4384 1700 4436 1752
rect 4576 1700 4628 1752
rect 4085 1532 4137 1584
rect 4006 1214 4058 1266
rect 4209 1448 4261 1500
rect 4288 1214 4340 1266
rect 4480 1214 4532 1266
rect 4963 1364 5015 1416
rect 4672 1214 4724 1266
rect 5183 1214 5235 1266
rect 6274 2120 6326 2172
rect 6494 2120 6546 2172
rect 6793 2372 6845 2424
rect 7293 2288 7302 2340
rect 7302 2288 7336 2340
rect 7336 2288 7345 2340
rect 7293 2036 7302 2088
rect 7302 2036 7336 2088
rect 7336 2036 7345 2088
rect 7293 1868 7302 1920
rect 7302 1868 7336 1920
rect 7336 1868 7345 1920
rect 7293 1616 7302 1668
rect 7302 1616 7336 1668
rect 7336 1616 7345 1668
rect 7293 1364 7302 1416
rect 7302 1364 7336 1416
rect 7336 1364 7345 1416
<< metal2 >>
rect 368 3666 374 3718
rect 426 3666 1491 3718
rect 1543 3666 2717 3718
rect 2769 3666 4403 3718
rect 4455 3666 5629 3718
rect 5681 3666 6746 3718
rect 6798 3666 6804 3718
rect -179 2916 -173 2928
rect -187 2888 -173 2916
rect -179 2876 -173 2888
rect -121 2916 -115 2928
rect 7287 2916 7293 2928
rect -121 2888 7293 2916
rect -121 2876 -115 2888
rect 7287 2876 7293 2888
rect 7345 2916 7351 2928
rect 7345 2888 7359 2916
rect 7345 2876 7351 2888
rect 2108 2832 2114 2844
rect 2100 2804 2114 2832
rect 2108 2792 2114 2804
rect 2166 2832 2172 2844
rect 3325 2832 3331 2844
rect 2166 2804 3331 2832
rect 2166 2792 2172 2804
rect 3325 2792 3331 2804
rect 3383 2832 3389 2844
rect 3616 2832 3622 2844
rect 3383 2804 3622 2832
rect 3383 2792 3389 2804
rect 3616 2792 3622 2804
rect 3674 2832 3680 2844
rect 3907 2832 3913 2844
rect 3674 2804 3913 2832
rect 3674 2792 3680 2804
rect 3907 2792 3913 2804
rect 3965 2832 3971 2844
rect 4365 2832 4371 2844
rect 3965 2804 4371 2832
rect 3965 2792 3971 2804
rect 4365 2792 4371 2804
rect 4423 2832 4429 2844
rect 4825 2832 4831 2844
rect 4423 2804 4831 2832
rect 4423 2792 4429 2804
rect 4825 2792 4831 2804
rect 4883 2832 4889 2844
rect 5291 2832 5297 2844
rect 4883 2804 5297 2832
rect 4883 2792 4889 2804
rect 5291 2792 5297 2804
rect 5349 2832 5355 2844
rect 5349 2804 5363 2832
rect 5349 2792 5355 2804
rect -179 2748 -173 2760
rect -187 2720 -173 2748
rect -179 2708 -173 2720
rect -121 2748 -115 2760
rect 7287 2748 7293 2760
rect -121 2720 7293 2748
rect -121 2708 -115 2720
rect 7287 2708 7293 2720
rect 7345 2748 7351 2760
rect 7345 2720 7359 2748
rect 7345 2708 7351 2720
rect 1817 2664 1823 2676
rect 1809 2636 1823 2664
rect 1817 2624 1823 2636
rect 1875 2664 1881 2676
rect 2283 2664 2289 2676
rect 1875 2636 2289 2664
rect 1875 2624 1881 2636
rect 2283 2624 2289 2636
rect 2341 2664 2347 2676
rect 2743 2664 2749 2676
rect 2341 2636 2749 2664
rect 2341 2624 2347 2636
rect 2743 2624 2749 2636
rect 2801 2664 2807 2676
rect 3201 2664 3207 2676
rect 2801 2636 3207 2664
rect 2801 2624 2807 2636
rect 3201 2624 3207 2636
rect 3259 2664 3265 2676
rect 3492 2664 3498 2676
rect 3259 2636 3498 2664
rect 3259 2624 3265 2636
rect 3492 2624 3498 2636
rect 3550 2664 3556 2676
rect 3783 2664 3789 2676
rect 3550 2636 3789 2664
rect 3550 2624 3556 2636
rect 3783 2624 3789 2636
rect 3841 2664 3847 2676
rect 5000 2664 5006 2676
rect 3841 2636 5006 2664
rect 3841 2624 3847 2636
rect 5000 2624 5006 2636
rect 5058 2664 5064 2676
rect 5058 2636 5072 2664
rect 5058 2624 5064 2636
rect -179 2580 -173 2592
rect -187 2552 -173 2580
rect -179 2540 -173 2552
rect -121 2580 -115 2592
rect 7287 2580 7293 2592
rect -121 2552 7293 2580
rect -121 2540 -115 2552
rect 7287 2540 7293 2552
rect 7345 2580 7351 2592
rect 7345 2552 7359 2580
rect 7345 2540 7351 2552
rect 154 2496 160 2508
rect 146 2468 160 2496
rect 154 2456 160 2468
rect 212 2496 218 2508
rect 400 2496 406 2508
rect 212 2468 406 2496
rect 212 2456 218 2468
rect 400 2456 406 2468
rect 503 2496 509 2508
rect 1984 2496 1990 2508
rect 503 2468 1990 2496
rect 503 2456 509 2468
rect 1984 2456 1990 2468
rect 2042 2496 2048 2508
rect 2910 2496 2916 2508
rect 2042 2468 2916 2496
rect 2042 2456 2048 2468
rect 2910 2456 2916 2468
rect 2968 2496 2974 2508
rect 4198 2496 4204 2508
rect 2968 2468 2982 2496
rect 4190 2468 4204 2496
rect 2968 2456 2974 2468
rect 4198 2456 4204 2468
rect 4256 2496 4262 2508
rect 5124 2496 5130 2508
rect 4256 2468 5130 2496
rect 4256 2456 4262 2468
rect 5124 2456 5130 2468
rect 5182 2496 5188 2508
rect 6663 2496 6669 2508
rect 5182 2468 6669 2496
rect 5182 2456 5188 2468
rect 6663 2456 6669 2468
rect 6766 2496 6772 2508
rect 6954 2496 6960 2508
rect 6766 2468 6960 2496
rect 6766 2456 6772 2468
rect 6954 2456 6960 2468
rect 7012 2496 7018 2508
rect 7012 2468 7026 2496
rect 7012 2456 7018 2468
rect 321 2412 327 2424
rect 313 2384 327 2412
rect 321 2372 327 2384
rect 379 2412 385 2424
rect 575 2412 581 2424
rect 379 2384 581 2412
rect 379 2372 385 2384
rect 575 2372 581 2384
rect 633 2412 639 2424
rect 795 2412 801 2424
rect 633 2384 801 2412
rect 633 2372 639 2384
rect 795 2372 801 2384
rect 853 2412 859 2424
rect 6313 2412 6319 2424
rect 853 2384 867 2412
rect 6305 2384 6319 2412
rect 853 2372 859 2384
rect 6313 2372 6319 2384
rect 6371 2412 6377 2424
rect 6533 2412 6539 2424
rect 6371 2384 6539 2412
rect 6371 2372 6377 2384
rect 6533 2372 6539 2384
rect 6591 2412 6597 2424
rect 6787 2412 6793 2424
rect 6591 2384 6793 2412
rect 6591 2372 6597 2384
rect 6787 2372 6793 2384
rect 6845 2412 6851 2424
rect 6845 2384 6859 2412
rect 6845 2372 6851 2384
rect -179 2328 -173 2340
rect -187 2300 -173 2328
rect -179 2288 -173 2300
rect -121 2328 -115 2340
rect 7287 2328 7293 2340
rect -121 2300 7293 2328
rect -121 2288 -115 2300
rect 7287 2288 7293 2300
rect 7345 2328 7351 2340
rect 7345 2300 7359 2328
rect 7345 2288 7351 2300
rect 620 2244 626 2256
rect -46 2216 626 2244
rect 620 2204 626 2216
rect 678 2244 684 2256
rect 840 2244 846 2256
rect 678 2216 846 2244
rect 678 2204 684 2216
rect 840 2204 846 2216
rect 898 2244 904 2256
rect 1286 2244 1292 2256
rect 898 2216 1292 2244
rect 898 2204 904 2216
rect 1286 2204 1292 2216
rect 1344 2244 1350 2256
rect 5655 2244 5661 2256
rect 1344 2216 5661 2244
rect 1344 2204 1350 2216
rect 5655 2204 5661 2216
rect 5713 2244 5719 2256
rect 5946 2244 5952 2256
rect 5713 2216 5952 2244
rect 5713 2204 5719 2216
rect 5946 2204 5952 2216
rect 6004 2244 6010 2256
rect 6101 2244 6107 2256
rect 6004 2216 6107 2244
rect 6004 2204 6010 2216
rect 6101 2204 6107 2216
rect 6196 2244 6202 2256
rect 6196 2216 7218 2244
rect 6196 2204 6202 2216
rect 970 2160 976 2172
rect -46 2132 976 2160
rect 970 2120 976 2132
rect 1065 2160 1071 2172
rect 1162 2160 1168 2172
rect 1065 2132 1168 2160
rect 1065 2120 1071 2132
rect 1162 2120 1168 2132
rect 1220 2160 1226 2172
rect 1453 2160 1459 2172
rect 1220 2132 1459 2160
rect 1220 2120 1226 2132
rect 1453 2120 1459 2132
rect 1511 2160 1517 2172
rect 5822 2160 5828 2172
rect 1511 2132 5828 2160
rect 1511 2120 1517 2132
rect 5822 2120 5828 2132
rect 5880 2160 5886 2172
rect 6268 2160 6274 2172
rect 5880 2132 6274 2160
rect 5880 2120 5886 2132
rect 6268 2120 6274 2132
rect 6326 2160 6332 2172
rect 6488 2160 6494 2172
rect 6326 2132 6494 2160
rect 6326 2120 6332 2132
rect 6488 2120 6494 2132
rect 6546 2160 6552 2172
rect 6546 2132 7218 2160
rect 6546 2120 6552 2132
rect -179 2076 -173 2088
rect -187 2048 -173 2076
rect -179 2036 -173 2048
rect -121 2076 -115 2088
rect 7287 2076 7293 2088
rect -121 2048 7293 2076
rect -121 2036 -115 2048
rect 7287 2036 7293 2048
rect 7345 2076 7351 2088
rect 7345 2048 7359 2076
rect 7345 2036 7351 2048
rect 1756 1992 1762 2004
rect -46 1964 1762 1992
rect 1756 1952 1762 1964
rect 1814 1992 1820 2004
rect 3034 1992 3040 2004
rect 1814 1964 3040 1992
rect 1814 1952 1820 1964
rect 3034 1952 3040 1964
rect 3092 1992 3098 2004
rect 4074 1992 4080 2004
rect 3092 1964 4080 1992
rect 3092 1952 3098 1964
rect 4074 1952 4080 1964
rect 4132 1992 4138 2004
rect 5352 1992 5358 2004
rect 4132 1964 5358 1992
rect 4132 1952 4138 1964
rect 5352 1952 5358 1964
rect 5410 1992 5416 2004
rect 5410 1964 5424 1992
rect 5410 1952 5416 1964
rect -179 1908 -173 1920
rect -187 1880 -173 1908
rect -179 1868 -173 1880
rect -121 1908 -115 1920
rect 7287 1908 7293 1920
rect -121 1880 7293 1908
rect -121 1868 -115 1880
rect 7287 1868 7293 1880
rect 7345 1908 7351 1920
rect 7345 1880 7359 1908
rect 7345 1868 7351 1880
rect 3204 1824 3210 1836
rect 2530 1796 3210 1824
rect 3204 1784 3210 1796
rect 3262 1824 3268 1836
rect 3396 1824 3402 1836
rect 3262 1796 3402 1824
rect 3262 1784 3268 1796
rect 3396 1784 3402 1796
rect 3454 1824 3460 1836
rect 3712 1824 3718 1836
rect 3454 1796 3718 1824
rect 3454 1784 3460 1796
rect 3712 1784 3718 1796
rect 3770 1824 3776 1836
rect 3904 1824 3910 1836
rect 3770 1796 3910 1824
rect 3770 1784 3776 1796
rect 3904 1784 3910 1796
rect 3962 1824 3968 1836
rect 4729 1824 4735 1836
rect 3962 1796 4735 1824
rect 3962 1784 3968 1796
rect 4729 1784 4735 1796
rect 4787 1824 4793 1836
rect 4921 1824 4927 1836
rect 4787 1796 4927 1824
rect 4787 1784 4793 1796
rect 4921 1784 4927 1796
rect 4979 1824 4985 1836
rect 4979 1796 4993 1824
rect 4979 1784 4985 1796
rect 2187 1740 2193 1752
rect 2179 1712 2193 1740
rect 2187 1700 2193 1712
rect 2245 1740 2251 1752
rect 2379 1740 2385 1752
rect 2245 1712 2385 1740
rect 2245 1700 2251 1712
rect 2379 1700 2385 1712
rect 2437 1740 2443 1752
rect 2538 1740 2544 1752
rect 2437 1712 2544 1740
rect 2437 1700 2443 1712
rect 2538 1700 2544 1712
rect 2596 1740 2602 1752
rect 2730 1740 2736 1752
rect 2596 1712 2736 1740
rect 2596 1700 2602 1712
rect 2730 1700 2736 1712
rect 2788 1740 2794 1752
rect 4378 1740 4384 1752
rect 2788 1712 4384 1740
rect 2788 1700 2794 1712
rect 4378 1700 4384 1712
rect 4436 1740 4442 1752
rect 4570 1740 4576 1752
rect 4436 1712 4576 1740
rect 4436 1700 4442 1712
rect 4570 1700 4576 1712
rect 4628 1740 4634 1752
rect 4628 1712 4642 1740
rect 4628 1700 4634 1712
rect -179 1656 -173 1668
rect -187 1628 -173 1656
rect -179 1616 -173 1628
rect -121 1656 -115 1668
rect 7287 1656 7293 1668
rect -121 1628 7293 1656
rect -121 1616 -115 1628
rect 7287 1616 7293 1628
rect 7345 1656 7351 1668
rect 7345 1628 7359 1656
rect 7345 1616 7351 1628
rect 3029 1572 3035 1584
rect -46 1544 3035 1572
rect 3029 1532 3035 1544
rect 3087 1572 3093 1584
rect 4079 1572 4085 1584
rect 3087 1544 4085 1572
rect 3087 1532 3093 1544
rect 4079 1532 4085 1544
rect 4137 1572 4143 1584
rect 4137 1544 4275 1572
rect 4137 1532 4143 1544
rect 2905 1488 2911 1500
rect -46 1460 2911 1488
rect 2905 1448 2911 1460
rect 2963 1488 2969 1500
rect 4203 1488 4209 1500
rect 2963 1460 4209 1488
rect 2963 1448 2969 1460
rect 4203 1448 4209 1460
rect 4261 1488 4267 1500
rect 4261 1460 4275 1488
rect 4261 1448 4267 1460
rect -179 1404 -173 1416
rect -187 1376 -173 1404
rect -179 1364 -173 1376
rect -121 1404 -115 1416
rect 2151 1404 2157 1416
rect -121 1376 2157 1404
rect -121 1364 -115 1376
rect 2151 1364 2157 1376
rect 2209 1404 2215 1416
rect 4957 1404 4963 1416
rect 2209 1376 4963 1404
rect 2209 1364 2215 1376
rect 4957 1364 4963 1376
rect 5015 1404 5021 1416
rect 7287 1404 7293 1416
rect 5015 1376 7293 1404
rect 5015 1364 5021 1376
rect 7287 1364 7293 1376
rect 7345 1404 7351 1416
rect 7345 1376 7359 1404
rect 7345 1364 7351 1376
rect 1923 1266 5249 1320
rect 1923 1214 1937 1266
rect 1989 1214 2448 1266
rect 2500 1214 2640 1266
rect 2692 1214 2832 1266
rect 2884 1214 3114 1266
rect 3166 1214 3306 1266
rect 3358 1214 3498 1266
rect 3550 1214 3622 1266
rect 3674 1214 3814 1266
rect 3866 1214 4006 1266
rect 4058 1214 4288 1266
rect 4340 1214 4480 1266
rect 4532 1214 4672 1266
rect 4724 1214 5183 1266
rect 5235 1214 5249 1266
rect 1923 1160 5249 1214
use sky130_fd_pr__nfet_01v8_2AGPNU  M0A
timestamp 1797459148
transform 1 0 1963 0 1 760
box -125 -388 125 388
use sky130_fd_pr__nfet_01v8_2AGPNU  M0B
timestamp 1797459148
transform 1 0 5209 0 1 760
box -125 -388 125 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M1A
timestamp 1797459148
transform 1 0 2666 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M1B
timestamp 1797459148
transform 1 0 4506 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M2A
timestamp 1797459148
transform 1 0 3332 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M2B
timestamp 1797459148
transform 1 0 3840 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_M7GPNS  M3
timestamp 1797459148
transform 1 0 2315 0 1 3291
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_M7GPNS  M4
timestamp 1797459148
transform 1 0 4857 0 1 3291
box -125 -288 125 288
use sky130_fd_pr__pfet_01v8_LEJZMV  M5
timestamp 1797459148
transform 1 0 3480 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_LEJZMV  M6
timestamp 1797459148
transform 1 0 3692 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_F89YZW  M7
timestamp 1797459148
transform 1 0 3189 0 1 3405
box -109 -114 109 148
use sky130_fd_pr__pfet_01v8_F89YZW  M8
timestamp 1797459148
transform 1 0 3983 0 1 3405
box -109 -114 109 148
use sky130_fd_pr__pfet_01v8_LEJZMV  M11
timestamp 1797459148
transform 1 0 2898 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_LQK7BE  M12
timestamp 1797459148
transform 1 0 1972 0 1 3360
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_LEJZMV  M13
timestamp 1797459148
transform 1 0 4274 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_LQK7BE  M14
timestamp 1797459148
transform 1 0 5200 0 1 3360
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_LEJZMV  M15
timestamp 1797459148
transform 1 0 1441 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_LEJZMV  M16
timestamp 1797459148
transform 1 0 5731 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_2NH9RW  M17
timestamp 1797459148
transform 1 0 995 0 1 591
box -73 -157 73 157
use sky130_fd_pr__nfet_01v8_2NH9RW  M18
timestamp 1797459148
transform 1 0 6177 0 1 591
box -73 -157 73 157
use sky130_fd_pr__nfet_01v8_2YRLRU  M19
timestamp 1797459148
transform 1 0 652 0 1 660
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_2YRLRU  M20
timestamp 1797459148
transform 1 0 6520 0 1 660
box -125 -288 125 288
use sky130_fd_pr__pfet_01v8_PEJZMM  M21
timestamp 1797459148
transform 1 0 607 0 1 3291
box -161 -300 161 300
use sky130_fd_pr__nfet_01v8_2YDWNU  M22
timestamp 1797459148
transform 1 0 309 0 1 691
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_PEJZMM  M23
timestamp 1797459148
transform 1 0 6565 0 1 3291
box -161 -300 161 300
use sky130_fd_pr__nfet_01v8_2YDWNU  M24
timestamp 1797459148
transform 1 0 6863 0 1 691
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_LEJZMD  M25
timestamp 1797459148
transform 1 0 1050 0 1 3291
box -209 -300 209 300
use sky130_fd_pr__pfet_01v8_LEJZMD  M26
timestamp 1797459148
transform 1 0 6122 0 1 3291
box -209 -300 209 300
use sky130_fd_pr__nfet_01v8_2A4RNU  MD1
timestamp 1797459148
transform 1 0 2306 0 1 791
box -73 -357 73 357
use sky130_fd_pr__nfet_01v8_2A4RNU  MD2
timestamp 1797459148
transform 1 0 4866 0 1 791
box -73 -357 73 357
<< labels >>
rlabel metal2 1943 1230 1963 1250 0 tail
rlabel metal2 2199 1716 2219 1736 0 dn
rlabel metal2 333 2388 353 2408 0 snb
rlabel metal2 2550 1800 2570 1820 0 dp
rlabel metal2 6325 2388 6345 2408 0 spb
rlabel metal2 1829 2640 1849 2660 0 xn
rlabel metal2 2120 2808 2140 2828 0 xp
rlabel metal2 166 2472 186 2492 0 sn
rlabel metal2 4210 2472 4230 2492 0 sp
rlabel metal2 -36 1464 -16 1484 0 inp
port 1 nsew
rlabel metal2 -36 1548 -16 1568 0 inn
port 2 nsew
rlabel metal2 -36 1968 -16 1988 0 clk
port 3 nsew
rlabel metal2 7188 2136 7208 2156 0 outp
port 4 nsew
rlabel metal2 7188 2220 7208 2240 0 outn
port 5 nsew
rlabel metal1 6203 3682 6223 3702 0 VDD
port 6 nsew
rlabel metal1 43 31 63 51 0 VSS
port 7 nsew
<< end >>
