.subckt capacitor_array vdda vssa ap an fp fn vgp vgn vcm_in rstv

* INPUT CAPACITORS
* Units are separate instances, not m=, because copies made with m share one mismatch draw.
Xcin_p000 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p001 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p002 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p003 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p004 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p005 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p006 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p007 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p008 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p009 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p010 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p011 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p012 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p013 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p014 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p015 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p016 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p017 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p018 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p019 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p020 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p021 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p022 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p023 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p024 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p025 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p026 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p027 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p028 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p029 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p030 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p031 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p032 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p033 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p034 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p035 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p036 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p037 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p038 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p039 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p040 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p041 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p042 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p043 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p044 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p045 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p046 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p047 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p048 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p049 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p050 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p051 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p052 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p053 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p054 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p055 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p056 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p057 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p058 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p059 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p060 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p061 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p062 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p063 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p064 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p065 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p066 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p067 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p068 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p069 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p070 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p071 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p072 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p073 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p074 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p075 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p076 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p077 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p078 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p079 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p080 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p081 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p082 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p083 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p084 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p085 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p086 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p087 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p088 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p089 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p090 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p091 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p092 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p093 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p094 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p095 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p096 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p097 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p098 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_p099 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit

Xcin_n000 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n001 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n002 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n003 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n004 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n005 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n006 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n007 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n008 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n009 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n010 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n011 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n012 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n013 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n014 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n015 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n016 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n017 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n018 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n019 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n020 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n021 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n022 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n023 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n024 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n025 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n026 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n027 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n028 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n029 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n030 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n031 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n032 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n033 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n034 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n035 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n036 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n037 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n038 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n039 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n040 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n041 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n042 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n043 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n044 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n045 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n046 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n047 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n048 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n049 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n050 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n051 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n052 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n053 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n054 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n055 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n056 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n057 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n058 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n059 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n060 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n061 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n062 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n063 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n064 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n065 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n066 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n067 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n068 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n069 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n070 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n071 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n072 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n073 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n074 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n075 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n076 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n077 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n078 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n079 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n080 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n081 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n082 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n083 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n084 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n085 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n086 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n087 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n088 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n089 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n090 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n091 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n092 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n093 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n094 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n095 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n096 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n097 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n098 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcin_n099 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit

* FEEDBACK CAPACITORS
Xcfb_p vgp fp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit
Xcfb_n vgn fn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ one 120 fF unit

* PSEUDO-RESISTORS
* Each side is one back-to-back pair of diode-connected lvt PMOS in an n-well tied to vcm_in.
* The well leaks about 1 pA to the substrate at 85 C, and on vcm_in that current comes from a driven node instead of flowing through the pair into vg.
* The lvt device is used because the standard pfet is junction-limited near 300 GOhm at ff_hot. A second
* pair in series would leave two more nodes near 1e16 Ohm at ss_cold, which doubles the transient time.
Xpseudo_p1 vgp vgp_well vgp_well vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets 2 GOhm at ff_hot
Xpseudo_p2 vcm_in vgp_well vgp_well vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xpseudo_n1 vgn vgn_well vgn_well vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpseudo_n2 vcm_in vgn_well vgn_well vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET SWITCHES
* No complementary device. A pfet would add its junctions to the largest leakage already on vg.
* Both switches sit in an isolated p-well in deep n-well, the deep n-well tied to vdda in layout.
* The p-well is tied to vcm_in to hold the drain junction on vg at zero bias, which removes its leakage into vg.
Xreset_p vgp rstv vcm_in vcm_in sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, isolated p-well on vcm_in
Xreset_n vgn rstv vcm_in vcm_in sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, isolated p-well on vcm_in

* ANTENNA DIODE
* In the substrate outside the deep n-well, so rstv at 0 V leaves it at zero bias.
Xant_rstv vssa rstv sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8   $ kit minimum, limit 845 against the 577 of the rstv line

.ends capacitor_array
