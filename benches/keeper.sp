arbor-hold keeper, 48 cells holding 1 with the storage node pinned 0.1 V below VDD

.param margin=0.1

* LEAKAGE
* The default gmin of 1e-12 S puts pA on every junction, as much as the currents compared here.
.option gmin=1e-15

* CELLS
* Every line sits at its hold level and FBVDD at VDD, where M3 lifts FP the most. A source on
* each storage node holds it where a stored 1 rests, and the bitline source of each cell carries
* M1's keeper current alone, because M1's far junction sits at zero bias. The storage-node
* source takes what the keeper leaves over after M5 and the node's junctions.
vdd VDD 0 {vdd}
vbitline0 WBL0 0 {vdd}
xcell0 VDD 0 WBL0 VDD VDD VDD VDD 0 bitcell
vnode0 xcell0.sn 0 {vdd-margin}
vbitline1 WBL1 0 {vdd}
xcell1 VDD 0 WBL1 VDD VDD VDD VDD 0 bitcell
vnode1 xcell1.sn 0 {vdd-margin}
vbitline2 WBL2 0 {vdd}
xcell2 VDD 0 WBL2 VDD VDD VDD VDD 0 bitcell
vnode2 xcell2.sn 0 {vdd-margin}
vbitline3 WBL3 0 {vdd}
xcell3 VDD 0 WBL3 VDD VDD VDD VDD 0 bitcell
vnode3 xcell3.sn 0 {vdd-margin}
vbitline4 WBL4 0 {vdd}
xcell4 VDD 0 WBL4 VDD VDD VDD VDD 0 bitcell
vnode4 xcell4.sn 0 {vdd-margin}
vbitline5 WBL5 0 {vdd}
xcell5 VDD 0 WBL5 VDD VDD VDD VDD 0 bitcell
vnode5 xcell5.sn 0 {vdd-margin}
vbitline6 WBL6 0 {vdd}
xcell6 VDD 0 WBL6 VDD VDD VDD VDD 0 bitcell
vnode6 xcell6.sn 0 {vdd-margin}
vbitline7 WBL7 0 {vdd}
xcell7 VDD 0 WBL7 VDD VDD VDD VDD 0 bitcell
vnode7 xcell7.sn 0 {vdd-margin}
vbitline8 WBL8 0 {vdd}
xcell8 VDD 0 WBL8 VDD VDD VDD VDD 0 bitcell
vnode8 xcell8.sn 0 {vdd-margin}
vbitline9 WBL9 0 {vdd}
xcell9 VDD 0 WBL9 VDD VDD VDD VDD 0 bitcell
vnode9 xcell9.sn 0 {vdd-margin}
vbitline10 WBL10 0 {vdd}
xcell10 VDD 0 WBL10 VDD VDD VDD VDD 0 bitcell
vnode10 xcell10.sn 0 {vdd-margin}
vbitline11 WBL11 0 {vdd}
xcell11 VDD 0 WBL11 VDD VDD VDD VDD 0 bitcell
vnode11 xcell11.sn 0 {vdd-margin}
vbitline12 WBL12 0 {vdd}
xcell12 VDD 0 WBL12 VDD VDD VDD VDD 0 bitcell
vnode12 xcell12.sn 0 {vdd-margin}
vbitline13 WBL13 0 {vdd}
xcell13 VDD 0 WBL13 VDD VDD VDD VDD 0 bitcell
vnode13 xcell13.sn 0 {vdd-margin}
vbitline14 WBL14 0 {vdd}
xcell14 VDD 0 WBL14 VDD VDD VDD VDD 0 bitcell
vnode14 xcell14.sn 0 {vdd-margin}
vbitline15 WBL15 0 {vdd}
xcell15 VDD 0 WBL15 VDD VDD VDD VDD 0 bitcell
vnode15 xcell15.sn 0 {vdd-margin}
vbitline16 WBL16 0 {vdd}
xcell16 VDD 0 WBL16 VDD VDD VDD VDD 0 bitcell
vnode16 xcell16.sn 0 {vdd-margin}
vbitline17 WBL17 0 {vdd}
xcell17 VDD 0 WBL17 VDD VDD VDD VDD 0 bitcell
vnode17 xcell17.sn 0 {vdd-margin}
vbitline18 WBL18 0 {vdd}
xcell18 VDD 0 WBL18 VDD VDD VDD VDD 0 bitcell
vnode18 xcell18.sn 0 {vdd-margin}
vbitline19 WBL19 0 {vdd}
xcell19 VDD 0 WBL19 VDD VDD VDD VDD 0 bitcell
vnode19 xcell19.sn 0 {vdd-margin}
vbitline20 WBL20 0 {vdd}
xcell20 VDD 0 WBL20 VDD VDD VDD VDD 0 bitcell
vnode20 xcell20.sn 0 {vdd-margin}
vbitline21 WBL21 0 {vdd}
xcell21 VDD 0 WBL21 VDD VDD VDD VDD 0 bitcell
vnode21 xcell21.sn 0 {vdd-margin}
vbitline22 WBL22 0 {vdd}
xcell22 VDD 0 WBL22 VDD VDD VDD VDD 0 bitcell
vnode22 xcell22.sn 0 {vdd-margin}
vbitline23 WBL23 0 {vdd}
xcell23 VDD 0 WBL23 VDD VDD VDD VDD 0 bitcell
vnode23 xcell23.sn 0 {vdd-margin}
vbitline24 WBL24 0 {vdd}
xcell24 VDD 0 WBL24 VDD VDD VDD VDD 0 bitcell
vnode24 xcell24.sn 0 {vdd-margin}
vbitline25 WBL25 0 {vdd}
xcell25 VDD 0 WBL25 VDD VDD VDD VDD 0 bitcell
vnode25 xcell25.sn 0 {vdd-margin}
vbitline26 WBL26 0 {vdd}
xcell26 VDD 0 WBL26 VDD VDD VDD VDD 0 bitcell
vnode26 xcell26.sn 0 {vdd-margin}
vbitline27 WBL27 0 {vdd}
xcell27 VDD 0 WBL27 VDD VDD VDD VDD 0 bitcell
vnode27 xcell27.sn 0 {vdd-margin}
vbitline28 WBL28 0 {vdd}
xcell28 VDD 0 WBL28 VDD VDD VDD VDD 0 bitcell
vnode28 xcell28.sn 0 {vdd-margin}
vbitline29 WBL29 0 {vdd}
xcell29 VDD 0 WBL29 VDD VDD VDD VDD 0 bitcell
vnode29 xcell29.sn 0 {vdd-margin}
vbitline30 WBL30 0 {vdd}
xcell30 VDD 0 WBL30 VDD VDD VDD VDD 0 bitcell
vnode30 xcell30.sn 0 {vdd-margin}
vbitline31 WBL31 0 {vdd}
xcell31 VDD 0 WBL31 VDD VDD VDD VDD 0 bitcell
vnode31 xcell31.sn 0 {vdd-margin}
vbitline32 WBL32 0 {vdd}
xcell32 VDD 0 WBL32 VDD VDD VDD VDD 0 bitcell
vnode32 xcell32.sn 0 {vdd-margin}
vbitline33 WBL33 0 {vdd}
xcell33 VDD 0 WBL33 VDD VDD VDD VDD 0 bitcell
vnode33 xcell33.sn 0 {vdd-margin}
vbitline34 WBL34 0 {vdd}
xcell34 VDD 0 WBL34 VDD VDD VDD VDD 0 bitcell
vnode34 xcell34.sn 0 {vdd-margin}
vbitline35 WBL35 0 {vdd}
xcell35 VDD 0 WBL35 VDD VDD VDD VDD 0 bitcell
vnode35 xcell35.sn 0 {vdd-margin}
vbitline36 WBL36 0 {vdd}
xcell36 VDD 0 WBL36 VDD VDD VDD VDD 0 bitcell
vnode36 xcell36.sn 0 {vdd-margin}
vbitline37 WBL37 0 {vdd}
xcell37 VDD 0 WBL37 VDD VDD VDD VDD 0 bitcell
vnode37 xcell37.sn 0 {vdd-margin}
vbitline38 WBL38 0 {vdd}
xcell38 VDD 0 WBL38 VDD VDD VDD VDD 0 bitcell
vnode38 xcell38.sn 0 {vdd-margin}
vbitline39 WBL39 0 {vdd}
xcell39 VDD 0 WBL39 VDD VDD VDD VDD 0 bitcell
vnode39 xcell39.sn 0 {vdd-margin}
vbitline40 WBL40 0 {vdd}
xcell40 VDD 0 WBL40 VDD VDD VDD VDD 0 bitcell
vnode40 xcell40.sn 0 {vdd-margin}
vbitline41 WBL41 0 {vdd}
xcell41 VDD 0 WBL41 VDD VDD VDD VDD 0 bitcell
vnode41 xcell41.sn 0 {vdd-margin}
vbitline42 WBL42 0 {vdd}
xcell42 VDD 0 WBL42 VDD VDD VDD VDD 0 bitcell
vnode42 xcell42.sn 0 {vdd-margin}
vbitline43 WBL43 0 {vdd}
xcell43 VDD 0 WBL43 VDD VDD VDD VDD 0 bitcell
vnode43 xcell43.sn 0 {vdd-margin}
vbitline44 WBL44 0 {vdd}
xcell44 VDD 0 WBL44 VDD VDD VDD VDD 0 bitcell
vnode44 xcell44.sn 0 {vdd-margin}
vbitline45 WBL45 0 {vdd}
xcell45 VDD 0 WBL45 VDD VDD VDD VDD 0 bitcell
vnode45 xcell45.sn 0 {vdd-margin}
vbitline46 WBL46 0 {vdd}
xcell46 VDD 0 WBL46 VDD VDD VDD VDD 0 bitcell
vnode46 xcell46.sn 0 {vdd-margin}
vbitline47 WBL47 0 {vdd}
xcell47 VDD 0 WBL47 VDD VDD VDD VDD 0 bitcell
vnode47 xcell47.sn 0 {vdd-margin}

.control
op
.endc
.include measures/keeper.inc

.end
