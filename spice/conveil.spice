* ------------------------------------------------------------------------------
* conveil.spice            Conveil hard block, leaf cells joined
* ------------------------------------------------------------------------------

.subckt conveil pzt_p pzt_n vsto vctl vss vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp

* rectifier path
xnvc   pzt_p pzt_n vfwr vss                                  nvc
xdiode vfwr vsto vctl vss cmp en vbulk wake                     active_diode
xcmp   vfwr vctl cmp vctl vss en ibias vbulk                 comparator

* gating
xdet   pzt_p pzt_n vfwr vbulk vctl vss idis discharge force en hold_off wake rdy detector
xbias  vctl vss en ibias idis rdy                            bias

* test access
xupdis tm_discharge vddt vctl vss discharge                  level_up
xupfrc tm_force vddt vctl vss force                          level_up
xuphld tm_hold_off vddt vctl vss hold_off                    level_up
xdnen  en vddt vss tm_en                                     level_down
xdncmp cmp vddt vss tm_cmp                                   level_down

* estimated wire loads between blocks
cw_vfwr vfwr  vss 200f
cw_en   en    vss 30f
cw_cmp  cmp   vss 20f
cw_bulk vbulk vss 50f
cw_wake wake  vss 10f
cw_rdy  rdy   vss 20f

.ends conveil
