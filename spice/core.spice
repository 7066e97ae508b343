*==============================================================================
* core.spice  Two V-to-I stages and two rings
*==============================================================================

.subckt core vdd rail vss en inp inn ibias_a ibias_b tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14

*------------------------------------------------------------------------------
* Ring A follows +x
*------------------------------------------------------------------------------

xv2ia   vdd vss en inp inn ibias_a itune_a v2i
xringa  vdd rail vss en itune_a tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14
+ ring

*------------------------------------------------------------------------------
* Ring B follows -x
*------------------------------------------------------------------------------

xv2ib   vdd vss en inn inp ibias_b itune_b v2i
xringb  vdd rail vss en itune_b tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14
+ ring

.ends core
