* Static stand-in for the passive mixer at its RF node

* One switch held on (lo at 1.2 V) and one held off (lo_b at 0 V), each into the
* IF load of 200 ohm in parallel with 5 pF.
.subckt mixer_standin rf lo lo_b vss

xsw_p rf lo if_p vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xrif_p if_p vss vss rppd w=2u l=1.3u
xcif_p if_p vss cap_cmim w=57.7u l=57.7u

xsw_n rf lo_b if_n vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xrif_n if_n vss vss rppd w=2u l=1.3u
xcif_n if_n vss cap_cmim w=57.7u l=57.7u

.ends mixer_standin
