* dac

.subckt dac vref code0 code1 code2 code3 code4 code5 code6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vdac vss

* The end sections are built of double units rather than long segments, so that every
* tap stays the same fraction of vref at every corner. A rhigh value is a sheet part,
* which follows the process corner, plus a head part (160 Ohm um / w), which does not,
* and only an element whose two parts are the same multiple of the unit's tracks it.
* unit 1u x 16u, 23.8 kOhm: 508 units make 12 MOhm (50 nA), and 16 um2 keeps the
* mismatch of one unit near 1 %
* double unit 0.5u x 14.61u: heads and sheet both twice the unit's

* string bottom, 55 units from vss to t0
xrb0 vss sb1 vss rhigh w=1u l=16u b=0
xrb1 sb1 sb2 vss rhigh w=0.5u l=14.61u b=0
xrb2 sb2 sb3 vss rhigh w=0.5u l=14.61u b=0
xrb3 sb3 sb4 vss rhigh w=0.5u l=14.61u b=0
xrb4 sb4 sb5 vss rhigh w=0.5u l=14.61u b=0
xrb5 sb5 sb6 vss rhigh w=0.5u l=14.61u b=0
xrb6 sb6 sb7 vss rhigh w=0.5u l=14.61u b=0
xrb7 sb7 sb8 vss rhigh w=0.5u l=14.61u b=0
xrb8 sb8 sb9 vss rhigh w=0.5u l=14.61u b=0
xrb9 sb9 sb10 vss rhigh w=0.5u l=14.61u b=0
xrb10 sb10 sb11 vss rhigh w=0.5u l=14.61u b=0
xrb11 sb11 sb12 vss rhigh w=0.5u l=14.61u b=0
xrb12 sb12 sb13 vss rhigh w=0.5u l=14.61u b=0
xrb13 sb13 sb14 vss rhigh w=0.5u l=14.61u b=0
xrb14 sb14 sb15 vss rhigh w=0.5u l=14.61u b=0
xrb15 sb15 sb16 vss rhigh w=0.5u l=14.61u b=0
xrb16 sb16 sb17 vss rhigh w=0.5u l=14.61u b=0
xrb17 sb17 sb18 vss rhigh w=0.5u l=14.61u b=0
xrb18 sb18 sb19 vss rhigh w=0.5u l=14.61u b=0
xrb19 sb19 sb20 vss rhigh w=0.5u l=14.61u b=0
xrb20 sb20 sb21 vss rhigh w=0.5u l=14.61u b=0
xrb21 sb21 sb22 vss rhigh w=0.5u l=14.61u b=0
xrb22 sb22 sb23 vss rhigh w=0.5u l=14.61u b=0
xrb23 sb23 sb24 vss rhigh w=0.5u l=14.61u b=0
xrb24 sb24 sb25 vss rhigh w=0.5u l=14.61u b=0
xrb25 sb25 sb26 vss rhigh w=0.5u l=14.61u b=0
xrb26 sb26 sb27 vss rhigh w=0.5u l=14.61u b=0
xrb27 sb27 t0 vss rhigh w=0.5u l=14.61u b=0

* string taps t0 to t127, one unit each
xrt0 t0 t1 vss rhigh w=1u l=16u b=0
xrt1 t1 t2 vss rhigh w=1u l=16u b=0
xrt2 t2 t3 vss rhigh w=1u l=16u b=0
xrt3 t3 t4 vss rhigh w=1u l=16u b=0
xrt4 t4 t5 vss rhigh w=1u l=16u b=0
xrt5 t5 t6 vss rhigh w=1u l=16u b=0
xrt6 t6 t7 vss rhigh w=1u l=16u b=0
xrt7 t7 t8 vss rhigh w=1u l=16u b=0
xrt8 t8 t9 vss rhigh w=1u l=16u b=0
xrt9 t9 t10 vss rhigh w=1u l=16u b=0
xrt10 t10 t11 vss rhigh w=1u l=16u b=0
xrt11 t11 t12 vss rhigh w=1u l=16u b=0
xrt12 t12 t13 vss rhigh w=1u l=16u b=0
xrt13 t13 t14 vss rhigh w=1u l=16u b=0
xrt14 t14 t15 vss rhigh w=1u l=16u b=0
xrt15 t15 t16 vss rhigh w=1u l=16u b=0
xrt16 t16 t17 vss rhigh w=1u l=16u b=0
xrt17 t17 t18 vss rhigh w=1u l=16u b=0
xrt18 t18 t19 vss rhigh w=1u l=16u b=0
xrt19 t19 t20 vss rhigh w=1u l=16u b=0
xrt20 t20 t21 vss rhigh w=1u l=16u b=0
xrt21 t21 t22 vss rhigh w=1u l=16u b=0
xrt22 t22 t23 vss rhigh w=1u l=16u b=0
xrt23 t23 t24 vss rhigh w=1u l=16u b=0
xrt24 t24 t25 vss rhigh w=1u l=16u b=0
xrt25 t25 t26 vss rhigh w=1u l=16u b=0
xrt26 t26 t27 vss rhigh w=1u l=16u b=0
xrt27 t27 t28 vss rhigh w=1u l=16u b=0
xrt28 t28 t29 vss rhigh w=1u l=16u b=0
xrt29 t29 t30 vss rhigh w=1u l=16u b=0
xrt30 t30 t31 vss rhigh w=1u l=16u b=0
xrt31 t31 t32 vss rhigh w=1u l=16u b=0
xrt32 t32 t33 vss rhigh w=1u l=16u b=0
xrt33 t33 t34 vss rhigh w=1u l=16u b=0
xrt34 t34 t35 vss rhigh w=1u l=16u b=0
xrt35 t35 t36 vss rhigh w=1u l=16u b=0
xrt36 t36 t37 vss rhigh w=1u l=16u b=0
xrt37 t37 t38 vss rhigh w=1u l=16u b=0
xrt38 t38 t39 vss rhigh w=1u l=16u b=0
xrt39 t39 t40 vss rhigh w=1u l=16u b=0
xrt40 t40 t41 vss rhigh w=1u l=16u b=0
xrt41 t41 t42 vss rhigh w=1u l=16u b=0
xrt42 t42 t43 vss rhigh w=1u l=16u b=0
xrt43 t43 t44 vss rhigh w=1u l=16u b=0
xrt44 t44 t45 vss rhigh w=1u l=16u b=0
xrt45 t45 t46 vss rhigh w=1u l=16u b=0
xrt46 t46 t47 vss rhigh w=1u l=16u b=0
xrt47 t47 t48 vss rhigh w=1u l=16u b=0
xrt48 t48 t49 vss rhigh w=1u l=16u b=0
xrt49 t49 t50 vss rhigh w=1u l=16u b=0
xrt50 t50 t51 vss rhigh w=1u l=16u b=0
xrt51 t51 t52 vss rhigh w=1u l=16u b=0
xrt52 t52 t53 vss rhigh w=1u l=16u b=0
xrt53 t53 t54 vss rhigh w=1u l=16u b=0
xrt54 t54 t55 vss rhigh w=1u l=16u b=0
xrt55 t55 t56 vss rhigh w=1u l=16u b=0
xrt56 t56 t57 vss rhigh w=1u l=16u b=0
xrt57 t57 t58 vss rhigh w=1u l=16u b=0
xrt58 t58 t59 vss rhigh w=1u l=16u b=0
xrt59 t59 t60 vss rhigh w=1u l=16u b=0
xrt60 t60 t61 vss rhigh w=1u l=16u b=0
xrt61 t61 t62 vss rhigh w=1u l=16u b=0
xrt62 t62 t63 vss rhigh w=1u l=16u b=0
xrt63 t63 t64 vss rhigh w=1u l=16u b=0
xrt64 t64 t65 vss rhigh w=1u l=16u b=0
xrt65 t65 t66 vss rhigh w=1u l=16u b=0
xrt66 t66 t67 vss rhigh w=1u l=16u b=0
xrt67 t67 t68 vss rhigh w=1u l=16u b=0
xrt68 t68 t69 vss rhigh w=1u l=16u b=0
xrt69 t69 t70 vss rhigh w=1u l=16u b=0
xrt70 t70 t71 vss rhigh w=1u l=16u b=0
xrt71 t71 t72 vss rhigh w=1u l=16u b=0
xrt72 t72 t73 vss rhigh w=1u l=16u b=0
xrt73 t73 t74 vss rhigh w=1u l=16u b=0
xrt74 t74 t75 vss rhigh w=1u l=16u b=0
xrt75 t75 t76 vss rhigh w=1u l=16u b=0
xrt76 t76 t77 vss rhigh w=1u l=16u b=0
xrt77 t77 t78 vss rhigh w=1u l=16u b=0
xrt78 t78 t79 vss rhigh w=1u l=16u b=0
xrt79 t79 t80 vss rhigh w=1u l=16u b=0
xrt80 t80 t81 vss rhigh w=1u l=16u b=0
xrt81 t81 t82 vss rhigh w=1u l=16u b=0
xrt82 t82 t83 vss rhigh w=1u l=16u b=0
xrt83 t83 t84 vss rhigh w=1u l=16u b=0
xrt84 t84 t85 vss rhigh w=1u l=16u b=0
xrt85 t85 t86 vss rhigh w=1u l=16u b=0
xrt86 t86 t87 vss rhigh w=1u l=16u b=0
xrt87 t87 t88 vss rhigh w=1u l=16u b=0
xrt88 t88 t89 vss rhigh w=1u l=16u b=0
xrt89 t89 t90 vss rhigh w=1u l=16u b=0
xrt90 t90 t91 vss rhigh w=1u l=16u b=0
xrt91 t91 t92 vss rhigh w=1u l=16u b=0
xrt92 t92 t93 vss rhigh w=1u l=16u b=0
xrt93 t93 t94 vss rhigh w=1u l=16u b=0
xrt94 t94 t95 vss rhigh w=1u l=16u b=0
xrt95 t95 t96 vss rhigh w=1u l=16u b=0
xrt96 t96 t97 vss rhigh w=1u l=16u b=0
xrt97 t97 t98 vss rhigh w=1u l=16u b=0
xrt98 t98 t99 vss rhigh w=1u l=16u b=0
xrt99 t99 t100 vss rhigh w=1u l=16u b=0
xrt100 t100 t101 vss rhigh w=1u l=16u b=0
xrt101 t101 t102 vss rhigh w=1u l=16u b=0
xrt102 t102 t103 vss rhigh w=1u l=16u b=0
xrt103 t103 t104 vss rhigh w=1u l=16u b=0
xrt104 t104 t105 vss rhigh w=1u l=16u b=0
xrt105 t105 t106 vss rhigh w=1u l=16u b=0
xrt106 t106 t107 vss rhigh w=1u l=16u b=0
xrt107 t107 t108 vss rhigh w=1u l=16u b=0
xrt108 t108 t109 vss rhigh w=1u l=16u b=0
xrt109 t109 t110 vss rhigh w=1u l=16u b=0
xrt110 t110 t111 vss rhigh w=1u l=16u b=0
xrt111 t111 t112 vss rhigh w=1u l=16u b=0
xrt112 t112 t113 vss rhigh w=1u l=16u b=0
xrt113 t113 t114 vss rhigh w=1u l=16u b=0
xrt114 t114 t115 vss rhigh w=1u l=16u b=0
xrt115 t115 t116 vss rhigh w=1u l=16u b=0
xrt116 t116 t117 vss rhigh w=1u l=16u b=0
xrt117 t117 t118 vss rhigh w=1u l=16u b=0
xrt118 t118 t119 vss rhigh w=1u l=16u b=0
xrt119 t119 t120 vss rhigh w=1u l=16u b=0
xrt120 t120 t121 vss rhigh w=1u l=16u b=0
xrt121 t121 t122 vss rhigh w=1u l=16u b=0
xrt122 t122 t123 vss rhigh w=1u l=16u b=0
xrt123 t123 t124 vss rhigh w=1u l=16u b=0
xrt124 t124 t125 vss rhigh w=1u l=16u b=0
xrt125 t125 t126 vss rhigh w=1u l=16u b=0
xrt126 t126 t127 vss rhigh w=1u l=16u b=0

* string top, 326 units from t127 to vref
xrs1 t127 st1 vss rhigh w=0.5u l=14.61u b=0
xrs2 st1 st2 vss rhigh w=0.5u l=14.61u b=0
xrs3 st2 st3 vss rhigh w=0.5u l=14.61u b=0
xrs4 st3 st4 vss rhigh w=0.5u l=14.61u b=0
xrs5 st4 st5 vss rhigh w=0.5u l=14.61u b=0
xrs6 st5 st6 vss rhigh w=0.5u l=14.61u b=0
xrs7 st6 st7 vss rhigh w=0.5u l=14.61u b=0
xrs8 st7 st8 vss rhigh w=0.5u l=14.61u b=0
xrs9 st8 st9 vss rhigh w=0.5u l=14.61u b=0
xrs10 st9 st10 vss rhigh w=0.5u l=14.61u b=0
xrs11 st10 st11 vss rhigh w=0.5u l=14.61u b=0
xrs12 st11 st12 vss rhigh w=0.5u l=14.61u b=0
xrs13 st12 st13 vss rhigh w=0.5u l=14.61u b=0
xrs14 st13 st14 vss rhigh w=0.5u l=14.61u b=0
xrs15 st14 st15 vss rhigh w=0.5u l=14.61u b=0
xrs16 st15 st16 vss rhigh w=0.5u l=14.61u b=0
xrs17 st16 st17 vss rhigh w=0.5u l=14.61u b=0
xrs18 st17 st18 vss rhigh w=0.5u l=14.61u b=0
xrs19 st18 st19 vss rhigh w=0.5u l=14.61u b=0
xrs20 st19 st20 vss rhigh w=0.5u l=14.61u b=0
xrs21 st20 st21 vss rhigh w=0.5u l=14.61u b=0
xrs22 st21 st22 vss rhigh w=0.5u l=14.61u b=0
xrs23 st22 st23 vss rhigh w=0.5u l=14.61u b=0
xrs24 st23 st24 vss rhigh w=0.5u l=14.61u b=0
xrs25 st24 st25 vss rhigh w=0.5u l=14.61u b=0
xrs26 st25 st26 vss rhigh w=0.5u l=14.61u b=0
xrs27 st26 st27 vss rhigh w=0.5u l=14.61u b=0
xrs28 st27 st28 vss rhigh w=0.5u l=14.61u b=0
xrs29 st28 st29 vss rhigh w=0.5u l=14.61u b=0
xrs30 st29 st30 vss rhigh w=0.5u l=14.61u b=0
xrs31 st30 st31 vss rhigh w=0.5u l=14.61u b=0
xrs32 st31 st32 vss rhigh w=0.5u l=14.61u b=0
xrs33 st32 st33 vss rhigh w=0.5u l=14.61u b=0
xrs34 st33 st34 vss rhigh w=0.5u l=14.61u b=0
xrs35 st34 st35 vss rhigh w=0.5u l=14.61u b=0
xrs36 st35 st36 vss rhigh w=0.5u l=14.61u b=0
xrs37 st36 st37 vss rhigh w=0.5u l=14.61u b=0
xrs38 st37 st38 vss rhigh w=0.5u l=14.61u b=0
xrs39 st38 st39 vss rhigh w=0.5u l=14.61u b=0
xrs40 st39 st40 vss rhigh w=0.5u l=14.61u b=0
xrs41 st40 st41 vss rhigh w=0.5u l=14.61u b=0
xrs42 st41 st42 vss rhigh w=0.5u l=14.61u b=0
xrs43 st42 st43 vss rhigh w=0.5u l=14.61u b=0
xrs44 st43 st44 vss rhigh w=0.5u l=14.61u b=0
xrs45 st44 st45 vss rhigh w=0.5u l=14.61u b=0
xrs46 st45 st46 vss rhigh w=0.5u l=14.61u b=0
xrs47 st46 st47 vss rhigh w=0.5u l=14.61u b=0
xrs48 st47 st48 vss rhigh w=0.5u l=14.61u b=0
xrs49 st48 st49 vss rhigh w=0.5u l=14.61u b=0
xrs50 st49 st50 vss rhigh w=0.5u l=14.61u b=0
xrs51 st50 st51 vss rhigh w=0.5u l=14.61u b=0
xrs52 st51 st52 vss rhigh w=0.5u l=14.61u b=0
xrs53 st52 st53 vss rhigh w=0.5u l=14.61u b=0
xrs54 st53 st54 vss rhigh w=0.5u l=14.61u b=0
xrs55 st54 st55 vss rhigh w=0.5u l=14.61u b=0
xrs56 st55 st56 vss rhigh w=0.5u l=14.61u b=0
xrs57 st56 st57 vss rhigh w=0.5u l=14.61u b=0
xrs58 st57 st58 vss rhigh w=0.5u l=14.61u b=0
xrs59 st58 st59 vss rhigh w=0.5u l=14.61u b=0
xrs60 st59 st60 vss rhigh w=0.5u l=14.61u b=0
xrs61 st60 st61 vss rhigh w=0.5u l=14.61u b=0
xrs62 st61 st62 vss rhigh w=0.5u l=14.61u b=0
xrs63 st62 st63 vss rhigh w=0.5u l=14.61u b=0
xrs64 st63 st64 vss rhigh w=0.5u l=14.61u b=0
xrs65 st64 st65 vss rhigh w=0.5u l=14.61u b=0
xrs66 st65 st66 vss rhigh w=0.5u l=14.61u b=0
xrs67 st66 st67 vss rhigh w=0.5u l=14.61u b=0
xrs68 st67 st68 vss rhigh w=0.5u l=14.61u b=0
xrs69 st68 st69 vss rhigh w=0.5u l=14.61u b=0
xrs70 st69 st70 vss rhigh w=0.5u l=14.61u b=0
xrs71 st70 st71 vss rhigh w=0.5u l=14.61u b=0
xrs72 st71 st72 vss rhigh w=0.5u l=14.61u b=0
xrs73 st72 st73 vss rhigh w=0.5u l=14.61u b=0
xrs74 st73 st74 vss rhigh w=0.5u l=14.61u b=0
xrs75 st74 st75 vss rhigh w=0.5u l=14.61u b=0
xrs76 st75 st76 vss rhigh w=0.5u l=14.61u b=0
xrs77 st76 st77 vss rhigh w=0.5u l=14.61u b=0
xrs78 st77 st78 vss rhigh w=0.5u l=14.61u b=0
xrs79 st78 st79 vss rhigh w=0.5u l=14.61u b=0
xrs80 st79 st80 vss rhigh w=0.5u l=14.61u b=0
xrs81 st80 st81 vss rhigh w=0.5u l=14.61u b=0
xrs82 st81 st82 vss rhigh w=0.5u l=14.61u b=0
xrs83 st82 st83 vss rhigh w=0.5u l=14.61u b=0
xrs84 st83 st84 vss rhigh w=0.5u l=14.61u b=0
xrs85 st84 st85 vss rhigh w=0.5u l=14.61u b=0
xrs86 st85 st86 vss rhigh w=0.5u l=14.61u b=0
xrs87 st86 st87 vss rhigh w=0.5u l=14.61u b=0
xrs88 st87 st88 vss rhigh w=0.5u l=14.61u b=0
xrs89 st88 st89 vss rhigh w=0.5u l=14.61u b=0
xrs90 st89 st90 vss rhigh w=0.5u l=14.61u b=0
xrs91 st90 st91 vss rhigh w=0.5u l=14.61u b=0
xrs92 st91 st92 vss rhigh w=0.5u l=14.61u b=0
xrs93 st92 st93 vss rhigh w=0.5u l=14.61u b=0
xrs94 st93 st94 vss rhigh w=0.5u l=14.61u b=0
xrs95 st94 st95 vss rhigh w=0.5u l=14.61u b=0
xrs96 st95 st96 vss rhigh w=0.5u l=14.61u b=0
xrs97 st96 st97 vss rhigh w=0.5u l=14.61u b=0
xrs98 st97 st98 vss rhigh w=0.5u l=14.61u b=0
xrs99 st98 st99 vss rhigh w=0.5u l=14.61u b=0
xrs100 st99 st100 vss rhigh w=0.5u l=14.61u b=0
xrs101 st100 st101 vss rhigh w=0.5u l=14.61u b=0
xrs102 st101 st102 vss rhigh w=0.5u l=14.61u b=0
xrs103 st102 st103 vss rhigh w=0.5u l=14.61u b=0
xrs104 st103 st104 vss rhigh w=0.5u l=14.61u b=0
xrs105 st104 st105 vss rhigh w=0.5u l=14.61u b=0
xrs106 st105 st106 vss rhigh w=0.5u l=14.61u b=0
xrs107 st106 st107 vss rhigh w=0.5u l=14.61u b=0
xrs108 st107 st108 vss rhigh w=0.5u l=14.61u b=0
xrs109 st108 st109 vss rhigh w=0.5u l=14.61u b=0
xrs110 st109 st110 vss rhigh w=0.5u l=14.61u b=0
xrs111 st110 st111 vss rhigh w=0.5u l=14.61u b=0
xrs112 st111 st112 vss rhigh w=0.5u l=14.61u b=0
xrs113 st112 st113 vss rhigh w=0.5u l=14.61u b=0
xrs114 st113 st114 vss rhigh w=0.5u l=14.61u b=0
xrs115 st114 st115 vss rhigh w=0.5u l=14.61u b=0
xrs116 st115 st116 vss rhigh w=0.5u l=14.61u b=0
xrs117 st116 st117 vss rhigh w=0.5u l=14.61u b=0
xrs118 st117 st118 vss rhigh w=0.5u l=14.61u b=0
xrs119 st118 st119 vss rhigh w=0.5u l=14.61u b=0
xrs120 st119 st120 vss rhigh w=0.5u l=14.61u b=0
xrs121 st120 st121 vss rhigh w=0.5u l=14.61u b=0
xrs122 st121 st122 vss rhigh w=0.5u l=14.61u b=0
xrs123 st122 st123 vss rhigh w=0.5u l=14.61u b=0
xrs124 st123 st124 vss rhigh w=0.5u l=14.61u b=0
xrs125 st124 st125 vss rhigh w=0.5u l=14.61u b=0
xrs126 st125 st126 vss rhigh w=0.5u l=14.61u b=0
xrs127 st126 st127 vss rhigh w=0.5u l=14.61u b=0
xrs128 st127 st128 vss rhigh w=0.5u l=14.61u b=0
xrs129 st128 st129 vss rhigh w=0.5u l=14.61u b=0
xrs130 st129 st130 vss rhigh w=0.5u l=14.61u b=0
xrs131 st130 st131 vss rhigh w=0.5u l=14.61u b=0
xrs132 st131 st132 vss rhigh w=0.5u l=14.61u b=0
xrs133 st132 st133 vss rhigh w=0.5u l=14.61u b=0
xrs134 st133 st134 vss rhigh w=0.5u l=14.61u b=0
xrs135 st134 st135 vss rhigh w=0.5u l=14.61u b=0
xrs136 st135 st136 vss rhigh w=0.5u l=14.61u b=0
xrs137 st136 st137 vss rhigh w=0.5u l=14.61u b=0
xrs138 st137 st138 vss rhigh w=0.5u l=14.61u b=0
xrs139 st138 st139 vss rhigh w=0.5u l=14.61u b=0
xrs140 st139 st140 vss rhigh w=0.5u l=14.61u b=0
xrs141 st140 st141 vss rhigh w=0.5u l=14.61u b=0
xrs142 st141 st142 vss rhigh w=0.5u l=14.61u b=0
xrs143 st142 st143 vss rhigh w=0.5u l=14.61u b=0
xrs144 st143 st144 vss rhigh w=0.5u l=14.61u b=0
xrs145 st144 st145 vss rhigh w=0.5u l=14.61u b=0
xrs146 st145 st146 vss rhigh w=0.5u l=14.61u b=0
xrs147 st146 st147 vss rhigh w=0.5u l=14.61u b=0
xrs148 st147 st148 vss rhigh w=0.5u l=14.61u b=0
xrs149 st148 st149 vss rhigh w=0.5u l=14.61u b=0
xrs150 st149 st150 vss rhigh w=0.5u l=14.61u b=0
xrs151 st150 st151 vss rhigh w=0.5u l=14.61u b=0
xrs152 st151 st152 vss rhigh w=0.5u l=14.61u b=0
xrs153 st152 st153 vss rhigh w=0.5u l=14.61u b=0
xrs154 st153 st154 vss rhigh w=0.5u l=14.61u b=0
xrs155 st154 st155 vss rhigh w=0.5u l=14.61u b=0
xrs156 st155 st156 vss rhigh w=0.5u l=14.61u b=0
xrs157 st156 st157 vss rhigh w=0.5u l=14.61u b=0
xrs158 st157 st158 vss rhigh w=0.5u l=14.61u b=0
xrs159 st158 st159 vss rhigh w=0.5u l=14.61u b=0
xrs160 st159 st160 vss rhigh w=0.5u l=14.61u b=0
xrs161 st160 st161 vss rhigh w=0.5u l=14.61u b=0
xrs162 st161 st162 vss rhigh w=0.5u l=14.61u b=0
xrs163 st162 vref vss rhigh w=0.5u l=14.61u b=0

* Binary tree, code bit k selects at level k. The switches are thick-oxide nMOS,
* because thin-oxide ones leak about 50 pA each through the gate at 1.2 V, which
* lifted the string by 9 mV.
* 0.5u x 0.45u, the shortest thick-oxide gate: the taps sit 65 to 215 mV above vss,
* and only the gate of gm_ref's input to charge

* tree level 0, 128 switches on code0
xm0_0 n1_0 code_n0 t0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_1 n1_0 code0 t1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_2 n1_1 code_n0 t2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_3 n1_1 code0 t3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_4 n1_2 code_n0 t4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_5 n1_2 code0 t5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_6 n1_3 code_n0 t6 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_7 n1_3 code0 t7 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_8 n1_4 code_n0 t8 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_9 n1_4 code0 t9 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_10 n1_5 code_n0 t10 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_11 n1_5 code0 t11 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_12 n1_6 code_n0 t12 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_13 n1_6 code0 t13 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_14 n1_7 code_n0 t14 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_15 n1_7 code0 t15 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_16 n1_8 code_n0 t16 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_17 n1_8 code0 t17 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_18 n1_9 code_n0 t18 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_19 n1_9 code0 t19 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_20 n1_10 code_n0 t20 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_21 n1_10 code0 t21 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_22 n1_11 code_n0 t22 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_23 n1_11 code0 t23 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_24 n1_12 code_n0 t24 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_25 n1_12 code0 t25 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_26 n1_13 code_n0 t26 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_27 n1_13 code0 t27 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_28 n1_14 code_n0 t28 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_29 n1_14 code0 t29 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_30 n1_15 code_n0 t30 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_31 n1_15 code0 t31 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_32 n1_16 code_n0 t32 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_33 n1_16 code0 t33 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_34 n1_17 code_n0 t34 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_35 n1_17 code0 t35 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_36 n1_18 code_n0 t36 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_37 n1_18 code0 t37 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_38 n1_19 code_n0 t38 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_39 n1_19 code0 t39 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_40 n1_20 code_n0 t40 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_41 n1_20 code0 t41 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_42 n1_21 code_n0 t42 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_43 n1_21 code0 t43 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_44 n1_22 code_n0 t44 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_45 n1_22 code0 t45 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_46 n1_23 code_n0 t46 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_47 n1_23 code0 t47 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_48 n1_24 code_n0 t48 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_49 n1_24 code0 t49 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_50 n1_25 code_n0 t50 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_51 n1_25 code0 t51 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_52 n1_26 code_n0 t52 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_53 n1_26 code0 t53 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_54 n1_27 code_n0 t54 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_55 n1_27 code0 t55 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_56 n1_28 code_n0 t56 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_57 n1_28 code0 t57 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_58 n1_29 code_n0 t58 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_59 n1_29 code0 t59 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_60 n1_30 code_n0 t60 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_61 n1_30 code0 t61 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_62 n1_31 code_n0 t62 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_63 n1_31 code0 t63 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_64 n1_32 code_n0 t64 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_65 n1_32 code0 t65 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_66 n1_33 code_n0 t66 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_67 n1_33 code0 t67 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_68 n1_34 code_n0 t68 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_69 n1_34 code0 t69 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_70 n1_35 code_n0 t70 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_71 n1_35 code0 t71 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_72 n1_36 code_n0 t72 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_73 n1_36 code0 t73 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_74 n1_37 code_n0 t74 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_75 n1_37 code0 t75 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_76 n1_38 code_n0 t76 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_77 n1_38 code0 t77 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_78 n1_39 code_n0 t78 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_79 n1_39 code0 t79 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_80 n1_40 code_n0 t80 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_81 n1_40 code0 t81 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_82 n1_41 code_n0 t82 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_83 n1_41 code0 t83 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_84 n1_42 code_n0 t84 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_85 n1_42 code0 t85 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_86 n1_43 code_n0 t86 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_87 n1_43 code0 t87 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_88 n1_44 code_n0 t88 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_89 n1_44 code0 t89 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_90 n1_45 code_n0 t90 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_91 n1_45 code0 t91 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_92 n1_46 code_n0 t92 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_93 n1_46 code0 t93 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_94 n1_47 code_n0 t94 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_95 n1_47 code0 t95 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_96 n1_48 code_n0 t96 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_97 n1_48 code0 t97 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_98 n1_49 code_n0 t98 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_99 n1_49 code0 t99 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_100 n1_50 code_n0 t100 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_101 n1_50 code0 t101 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_102 n1_51 code_n0 t102 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_103 n1_51 code0 t103 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_104 n1_52 code_n0 t104 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_105 n1_52 code0 t105 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_106 n1_53 code_n0 t106 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_107 n1_53 code0 t107 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_108 n1_54 code_n0 t108 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_109 n1_54 code0 t109 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_110 n1_55 code_n0 t110 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_111 n1_55 code0 t111 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_112 n1_56 code_n0 t112 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_113 n1_56 code0 t113 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_114 n1_57 code_n0 t114 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_115 n1_57 code0 t115 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_116 n1_58 code_n0 t116 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_117 n1_58 code0 t117 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_118 n1_59 code_n0 t118 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_119 n1_59 code0 t119 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_120 n1_60 code_n0 t120 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_121 n1_60 code0 t121 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_122 n1_61 code_n0 t122 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_123 n1_61 code0 t123 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_124 n1_62 code_n0 t124 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_125 n1_62 code0 t125 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_126 n1_63 code_n0 t126 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_127 n1_63 code0 t127 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree level 1, 64 switches on code1
xm1_0 n2_0 code_n1 n1_0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_1 n2_0 code1 n1_1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_2 n2_1 code_n1 n1_2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_3 n2_1 code1 n1_3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_4 n2_2 code_n1 n1_4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_5 n2_2 code1 n1_5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_6 n2_3 code_n1 n1_6 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_7 n2_3 code1 n1_7 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_8 n2_4 code_n1 n1_8 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_9 n2_4 code1 n1_9 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_10 n2_5 code_n1 n1_10 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_11 n2_5 code1 n1_11 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_12 n2_6 code_n1 n1_12 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_13 n2_6 code1 n1_13 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_14 n2_7 code_n1 n1_14 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_15 n2_7 code1 n1_15 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_16 n2_8 code_n1 n1_16 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_17 n2_8 code1 n1_17 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_18 n2_9 code_n1 n1_18 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_19 n2_9 code1 n1_19 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_20 n2_10 code_n1 n1_20 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_21 n2_10 code1 n1_21 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_22 n2_11 code_n1 n1_22 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_23 n2_11 code1 n1_23 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_24 n2_12 code_n1 n1_24 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_25 n2_12 code1 n1_25 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_26 n2_13 code_n1 n1_26 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_27 n2_13 code1 n1_27 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_28 n2_14 code_n1 n1_28 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_29 n2_14 code1 n1_29 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_30 n2_15 code_n1 n1_30 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_31 n2_15 code1 n1_31 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_32 n2_16 code_n1 n1_32 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_33 n2_16 code1 n1_33 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_34 n2_17 code_n1 n1_34 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_35 n2_17 code1 n1_35 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_36 n2_18 code_n1 n1_36 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_37 n2_18 code1 n1_37 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_38 n2_19 code_n1 n1_38 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_39 n2_19 code1 n1_39 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_40 n2_20 code_n1 n1_40 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_41 n2_20 code1 n1_41 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_42 n2_21 code_n1 n1_42 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_43 n2_21 code1 n1_43 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_44 n2_22 code_n1 n1_44 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_45 n2_22 code1 n1_45 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_46 n2_23 code_n1 n1_46 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_47 n2_23 code1 n1_47 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_48 n2_24 code_n1 n1_48 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_49 n2_24 code1 n1_49 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_50 n2_25 code_n1 n1_50 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_51 n2_25 code1 n1_51 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_52 n2_26 code_n1 n1_52 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_53 n2_26 code1 n1_53 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_54 n2_27 code_n1 n1_54 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_55 n2_27 code1 n1_55 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_56 n2_28 code_n1 n1_56 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_57 n2_28 code1 n1_57 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_58 n2_29 code_n1 n1_58 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_59 n2_29 code1 n1_59 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_60 n2_30 code_n1 n1_60 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_61 n2_30 code1 n1_61 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_62 n2_31 code_n1 n1_62 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_63 n2_31 code1 n1_63 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree level 2, 32 switches on code2
xm2_0 n3_0 code_n2 n2_0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_1 n3_0 code2 n2_1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_2 n3_1 code_n2 n2_2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_3 n3_1 code2 n2_3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_4 n3_2 code_n2 n2_4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_5 n3_2 code2 n2_5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_6 n3_3 code_n2 n2_6 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_7 n3_3 code2 n2_7 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_8 n3_4 code_n2 n2_8 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_9 n3_4 code2 n2_9 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_10 n3_5 code_n2 n2_10 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_11 n3_5 code2 n2_11 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_12 n3_6 code_n2 n2_12 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_13 n3_6 code2 n2_13 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_14 n3_7 code_n2 n2_14 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_15 n3_7 code2 n2_15 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_16 n3_8 code_n2 n2_16 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_17 n3_8 code2 n2_17 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_18 n3_9 code_n2 n2_18 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_19 n3_9 code2 n2_19 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_20 n3_10 code_n2 n2_20 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_21 n3_10 code2 n2_21 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_22 n3_11 code_n2 n2_22 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_23 n3_11 code2 n2_23 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_24 n3_12 code_n2 n2_24 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_25 n3_12 code2 n2_25 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_26 n3_13 code_n2 n2_26 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_27 n3_13 code2 n2_27 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_28 n3_14 code_n2 n2_28 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_29 n3_14 code2 n2_29 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_30 n3_15 code_n2 n2_30 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_31 n3_15 code2 n2_31 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree level 3, 16 switches on code3
xm3_0 n4_0 code_n3 n3_0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_1 n4_0 code3 n3_1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_2 n4_1 code_n3 n3_2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_3 n4_1 code3 n3_3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_4 n4_2 code_n3 n3_4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_5 n4_2 code3 n3_5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_6 n4_3 code_n3 n3_6 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_7 n4_3 code3 n3_7 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_8 n4_4 code_n3 n3_8 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_9 n4_4 code3 n3_9 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_10 n4_5 code_n3 n3_10 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_11 n4_5 code3 n3_11 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_12 n4_6 code_n3 n3_12 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_13 n4_6 code3 n3_13 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_14 n4_7 code_n3 n3_14 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_15 n4_7 code3 n3_15 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree level 4, 8 switches on code4
xm4_0 n5_0 code_n4 n4_0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_1 n5_0 code4 n4_1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_2 n5_1 code_n4 n4_2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_3 n5_1 code4 n4_3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_4 n5_2 code_n4 n4_4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_5 n5_2 code4 n4_5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_6 n5_3 code_n4 n4_6 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_7 n5_3 code4 n4_7 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree level 5, 4 switches on code5
xm5_0 n6_0 code_n5 n5_0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm5_1 n6_0 code5 n5_1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm5_2 n6_1 code_n5 n5_2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm5_3 n6_1 code5 n5_3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree level 6, 2 switches on code6
xm6_0 vdac code_n6 n6_0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm6_1 vdac code6 n6_1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* tree start values
* The nodesets are for the simulator. ngspice orders its matrix at the zero start of
* the operating point, where every switch is off, and at ss_0C a tree node then has
* less conductance than the absolute pivot threshold (1e-13 S). That ordering left the
* tree nodes to the end, and its fill-in took a third of the CPU time at ss_0C. The
* nodesets hold the tree nodes through those first iterations and do not move the
* solution.
.nodeset v(n1_0)=0.14 v(n1_1)=0.14 v(n1_2)=0.14 v(n1_3)=0.14 v(n1_4)=0.14 v(n1_5)=0.14 v(n1_6)=0.14 v(n1_7)=0.14
+ v(n1_8)=0.14 v(n1_9)=0.14 v(n1_10)=0.14 v(n1_11)=0.14 v(n1_12)=0.14 v(n1_13)=0.14 v(n1_14)=0.14 v(n1_15)=0.14
+ v(n1_16)=0.14 v(n1_17)=0.14 v(n1_18)=0.14 v(n1_19)=0.14 v(n1_20)=0.14 v(n1_21)=0.14 v(n1_22)=0.14 v(n1_23)=0.14
+ v(n1_24)=0.14 v(n1_25)=0.14 v(n1_26)=0.14 v(n1_27)=0.14 v(n1_28)=0.14 v(n1_29)=0.14 v(n1_30)=0.14 v(n1_31)=0.14
+ v(n1_32)=0.14 v(n1_33)=0.14 v(n1_34)=0.14 v(n1_35)=0.14 v(n1_36)=0.14 v(n1_37)=0.14 v(n1_38)=0.14 v(n1_39)=0.14
+ v(n1_40)=0.14 v(n1_41)=0.14 v(n1_42)=0.14 v(n1_43)=0.14 v(n1_44)=0.14 v(n1_45)=0.14 v(n1_46)=0.14 v(n1_47)=0.14
+ v(n1_48)=0.14 v(n1_49)=0.14 v(n1_50)=0.14 v(n1_51)=0.14 v(n1_52)=0.14 v(n1_53)=0.14 v(n1_54)=0.14 v(n1_55)=0.14
+ v(n1_56)=0.14 v(n1_57)=0.14 v(n1_58)=0.14 v(n1_59)=0.14 v(n1_60)=0.14 v(n1_61)=0.14 v(n1_62)=0.14 v(n1_63)=0.14
+ v(n2_0)=0.14 v(n2_1)=0.14 v(n2_2)=0.14 v(n2_3)=0.14 v(n2_4)=0.14 v(n2_5)=0.14 v(n2_6)=0.14 v(n2_7)=0.14
+ v(n2_8)=0.14 v(n2_9)=0.14 v(n2_10)=0.14 v(n2_11)=0.14 v(n2_12)=0.14 v(n2_13)=0.14 v(n2_14)=0.14 v(n2_15)=0.14
+ v(n2_16)=0.14 v(n2_17)=0.14 v(n2_18)=0.14 v(n2_19)=0.14 v(n2_20)=0.14 v(n2_21)=0.14 v(n2_22)=0.14 v(n2_23)=0.14
+ v(n2_24)=0.14 v(n2_25)=0.14 v(n2_26)=0.14 v(n2_27)=0.14 v(n2_28)=0.14 v(n2_29)=0.14 v(n2_30)=0.14 v(n2_31)=0.14
+ v(n3_0)=0.14 v(n3_1)=0.14 v(n3_2)=0.14 v(n3_3)=0.14 v(n3_4)=0.14 v(n3_5)=0.14 v(n3_6)=0.14 v(n3_7)=0.14
+ v(n3_8)=0.14 v(n3_9)=0.14 v(n3_10)=0.14 v(n3_11)=0.14 v(n3_12)=0.14 v(n3_13)=0.14 v(n3_14)=0.14 v(n3_15)=0.14
+ v(n4_0)=0.14 v(n4_1)=0.14 v(n4_2)=0.14 v(n4_3)=0.14 v(n4_4)=0.14 v(n4_5)=0.14 v(n4_6)=0.14 v(n4_7)=0.14
+ v(n5_0)=0.14 v(n5_1)=0.14 v(n5_2)=0.14 v(n5_3)=0.14
+ v(n6_0)=0.14 v(n6_1)=0.14

.ends dac
