*==============================================================================
* core.spice  Two V-to-I stages and two rings
*==============================================================================

.subckt core vdd rail vss en inp inn ibias_a ibias_b tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14

*------------------------------------------------------------------------------
* V-to-I stages
*------------------------------------------------------------------------------

* Stage B takes the inputs swapped. Each ring sums one drain of each stage, so
* a current error common to one stage moves both rings alike.

xv2ia   vdd vss en inp inn ibias_a itune_a itune_b v2i
xv2ib   vdd vss en inn inp ibias_b itune_b itune_a v2i

*------------------------------------------------------------------------------
* Tuning current sense
*------------------------------------------------------------------------------

* Both ends of each sense resistor are nets of this level, so that the
* wake-up bench reads the tuning currents on the drawn core too.

xsense_a itune_a tune_a vss rppd w=1u l=38.5u  $ 10 kOhm current sense
xsense_b itune_b tune_b vss rppd w=1u l=38.5u  $ 10 kOhm current sense

*------------------------------------------------------------------------------
* Rings
*------------------------------------------------------------------------------

xringa  vdd rail vss en tune_a tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14
+ ring
xringb  vdd rail vss en tune_b tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14
+ ring

.ends core
