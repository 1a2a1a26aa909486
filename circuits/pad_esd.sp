* Receiver input pad with its primary ESD diodes

.subckt pad_esd PAD CORE VCC VSS

* bondpad metal, 60 x 60 um on the top metals
* The kit's bondpad cell is empty, so its capacitance is placed here.
xcpad PAD VSS cparasitic c=40f

* primary ESD, 2 kV HBM each way, about 24 fF and 22 fF at the 1.75 V pad level
xdup VCC PAD VSS diodevdd_2kv
xddown VCC PAD VSS diodevss_2kv

* pad to termination strap
* The strap is drawn as a wide, short rppd so that PAD and CORE stay separate nets. It adds 2 ohm
* in series with the termination and about 17 fF of its own capacitance.
xrstrap PAD CORE VSS rppd w=100u l=0.5u

* 50 um of top-metal route to the termination
xcroute CORE VSS cparasitic c=5f

.ends pad_esd
