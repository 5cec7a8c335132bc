.subckt switches VDD VSS VREF RAMP REFTOP CX DUMTOP RST SELR SELX

* DUMMY SELECT
xnorn1 seldum SELR VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down as the inverters
xnorn2 seldum SELX VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down as the inverters
xnorp1 norm SELR VDD VDD sg13_lv_pmos w=2u l=0.13u            ; two in series, twice the inverter PMOS
xnorp2 seldum SELX norm VDD sg13_lv_pmos w=2u l=0.13u         ; two in series, twice the inverter PMOS

* RAMP RESET
* The NMOS gate leads the PMOS gate by one stage, so the PMOS feedthrough reaches RAMP
* only once the NMOS has opened and cancels its released charge.
xrinv1n rst1 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; drives about 10 fF of switch gate
xrinv1p rst1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u            ; twice the NMOS for equal edges
xrinv2n rston rst1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; drives about 10 fF of switch gate
xrinv2p rston rst1 VDD VDD sg13_lv_pmos w=1u l=0.13u          ; twice the NMOS for equal edges
xrinv3n rstoff rston VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; drives about 10 fF of switch gate
xrinv3p rstoff rston VDD VDD sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS for equal edges
xrsn RAMP rston VSS VSS sg13_lv_nmos w=3.3u l=0.13u           ; Ron 1 kOhm at 0.3 V and ss_cold, half the limit
xrsp RAMP rstoff VSS VDD sg13_lv_pmos w=5.7u l=0.13u          ; overlap cancels the NMOS release charge at tt

* FAR LEVEL
* The deselected far nets sit at VREF while RST is low, so that each off select gate is below
* its source once RAMP has left 0 V, and at VSS while RST is high, so that they never rise
* above 0.3 V and rest at VSS in idle. At RST's fall the pull-down opens a stage before the
* VREF switch closes. At RST's rise the two overlap for one stage, long before the next START.
xlvdown farlevel rston VSS VSS sg13_lv_nmos w=1u l=0.13u      ; as the VREF switch; the far resets set the clearing time
xlvpass farlevel rstoff VREF VSS sg13_lv_nmos w=1u l=0.13u    ; tau 4 ns on two far nets at ss_cold

* SELECT PATHS
* The three paths are exact copies, drawn mirrored, so the far nets carry equal capacitance.
* REFTOP
xrefinv1n ref1 SELR VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; drives about 2 fF of switch gate
xrefinv1p ref1 SELR VDD VDD sg13_lv_pmos w=1u l=0.13u         ; twice the NMOS for equal edges
xrefinv2n refon ref1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; drives about 2 fF of switch gate
xrefinv2p refon ref1 VDD VDD sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS for equal edges
xrefinv3n refoff refon VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; drives about 2 fF of switch gate
xrefinv3p refoff refon VDD VDD sg13_lv_pmos w=1u l=0.13u      ; twice the NMOS for equal edges
xrefsn RAMP refon REFTOP VSS sg13_lv_nmos w=2.2u l=0.13u      ; Ron 1.25 kOhm at ss_cold; leakage spread grows as root W
xrefsp RAMP refoff REFTOP VDD sg13_lv_pmos w=3.8u l=0.13u     ; P/N ratio of the ramp reset, for its feedthrough
xreffn REFTOP refoff farlevel VSS sg13_lv_nmos w=0.3u l=0.13u ; least leakage spread; tau 11 ns on Cref
xrefwire REFTOP VSS cparasitic c=5f                           ; estimated route, equal on every far net

* CX, as REFTOP
xcxinv1n cx1 SELX VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcxinv1p cx1 SELX VDD VDD sg13_lv_pmos w=1u l=0.13u
xcxinv2n cxon cx1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcxinv2p cxon cx1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xcxinv3n cxoff cxon VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcxinv3p cxoff cxon VDD VDD sg13_lv_pmos w=1u l=0.13u
xcxsn RAMP cxon CX VSS sg13_lv_nmos w=2.2u l=0.13u
xcxsp RAMP cxoff CX VDD sg13_lv_pmos w=3.8u l=0.13u
xcxfn CX cxoff farlevel VSS sg13_lv_nmos w=0.3u l=0.13u
xcxwire CX VSS cparasitic c=5f

* DUMTOP, as REFTOP
xduminv1n dum1 seldum VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xduminv1p dum1 seldum VDD VDD sg13_lv_pmos w=1u l=0.13u
xduminv2n dumon dum1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xduminv2p dumon dum1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xduminv3n dumoff dumon VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xduminv3p dumoff dumon VDD VDD sg13_lv_pmos w=1u l=0.13u
xdumsn RAMP dumon DUMTOP VSS sg13_lv_nmos w=2.2u l=0.13u
xdumsp RAMP dumoff DUMTOP VDD sg13_lv_pmos w=3.8u l=0.13u
xdumfn DUMTOP dumoff farlevel VSS sg13_lv_nmos w=0.3u l=0.13u
xdumwire DUMTOP VSS cparasitic c=5f

* REFERENCE CAPACITOR
xcref REFTOP VSS cap_cmim w=18.2u l=18.2u                     ; 500 fF at typical with its edge

.ends switches
