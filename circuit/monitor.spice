* ==============================================================================
* monitor.spice   Two converter channels, transmit and receive
* ==============================================================================

.subckt monitor pd_tx pd_rx iref_tx iref_rx ibias_tx ibias_rx cal
+ trim_tx4 trim_tx3 trim_tx2 trim_tx1 trim_tx0
+ trim_rx4 trim_rx3 trim_rx2 trim_rx1 trim_rx0
+ spike_tx spike_rx vdd vss

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
XTX pd_tx iref_tx ibias_tx cal trim_tx4 trim_tx3 trim_tx2 trim_tx1 trim_tx0 spike_tx vdd vss converter
XRX pd_rx iref_rx ibias_rx cal trim_rx4 trim_rx3 trim_rx2 trim_rx1 trim_rx0 spike_rx vdd vss converter

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* cal runs to both channels, spikes and trims to the calibration logic
XWCAL  cal      vss cparasitic c=20f
XWSTX  spike_tx vss cparasitic c=5f
XWSRX  spike_rx vss cparasitic c=5f
XWTX4  trim_tx4 vss cparasitic c=5f
XWTX3  trim_tx3 vss cparasitic c=5f
XWTX2  trim_tx2 vss cparasitic c=5f
XWTX1  trim_tx1 vss cparasitic c=5f
XWTX0  trim_tx0 vss cparasitic c=5f
XWRX4  trim_rx4 vss cparasitic c=5f
XWRX3  trim_rx3 vss cparasitic c=5f
XWRX2  trim_rx2 vss cparasitic c=5f
XWRX1  trim_rx1 vss cparasitic c=5f
XWRX0  trim_rx0 vss cparasitic c=5f

.ends monitor
