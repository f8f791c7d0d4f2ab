* trim taps at .param code, decoded from en as trim_ctrl does; 16 (10000) is the untrimmed default
.param code=16
etap0 tap0 0 en 0 {code==0 ? 1 : 0}
etap1 tap1 0 en 0 {code==1 ? 1 : 0}
etap2 tap2 0 en 0 {code==2 ? 1 : 0}
etap3 tap3 0 en 0 {code==3 ? 1 : 0}
etap4 tap4 0 en 0 {code==4 ? 1 : 0}
etap5 tap5 0 en 0 {code==5 ? 1 : 0}
etap6 tap6 0 en 0 {code==6 ? 1 : 0}
etap7 tap7 0 en 0 {code==7 ? 1 : 0}
etap8 tap8 0 en 0 {code==8 ? 1 : 0}
etap9 tap9 0 en 0 {code==9 ? 1 : 0}
etap10 tap10 0 en 0 {code==10 ? 1 : 0}
etap11 tap11 0 en 0 {code==11 ? 1 : 0}
etap12 tap12 0 en 0 {code==12 ? 1 : 0}
etap13 tap13 0 en 0 {code==13 ? 1 : 0}
etap14 tap14 0 en 0 {code==14 ? 1 : 0}
etap15 tap15 0 en 0 {code==15 ? 1 : 0}
etap16 tap16 0 en 0 {code==16 ? 1 : 0}
etap17 tap17 0 en 0 {code==17 ? 1 : 0}
etap18 tap18 0 en 0 {code==18 ? 1 : 0}
etap19 tap19 0 en 0 {code==19 ? 1 : 0}
etap20 tap20 0 en 0 {code==20 ? 1 : 0}
etap21 tap21 0 en 0 {code==21 ? 1 : 0}
etap22 tap22 0 en 0 {code==22 ? 1 : 0}
etap23 tap23 0 en 0 {code==23 ? 1 : 0}
etap24 tap24 0 en 0 {code==24 ? 1 : 0}
etap25 tap25 0 en 0 {code==25 ? 1 : 0}
etap26 tap26 0 en 0 {code==26 ? 1 : 0}
etap27 tap27 0 en 0 {code==27 ? 1 : 0}
etap28 tap28 0 en 0 {code==28 ? 1 : 0}
etap29 tap29 0 en 0 {code==29 ? 1 : 0}
etap30 tap30 0 en 0 {code==30 ? 1 : 0}
etap31 tap31 0 en 0 {code==31 ? 1 : 0}
