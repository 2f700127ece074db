# Attempts on ota_offset_sigma_mv

ota_offset_sigma_mv is the OTA's input-referred offset over 30 fixed-seed samples (bench ota_ac, bias
cell and OTA in open loop), at most 0.3 mV, on the way to the 0.25 mV that the production trim's
budget asks for. The core multiplies the offset about thirteenfold into VREF, and a trim at 27 °C turns
that constant error into slope. With the 1.8u/9u loads and the 100u/5u pair, at the bias of the
supply-rejection change, it reads 0.392 mV.

The input-referred share of each device pair is its Pelgrom sigma (4.5 mV·um for sg13_hv_pmos, 7 for
sg13_hv_nmos) times its gm over the pair's, from the operating point of ota_ac at tt:

| devices | size | share (mV) |
|---|---|---|
| input pair XM2/XM3 | 100u/5u | 0.285 |
| folding sinks XM4/XM5 | 7.2u/48u | 0.19 |
| load mirror XM8/XM9 | 1.8u/9u | 0.20 |

Every attempt was run on the extracted core, the wake bench at the corner named
(`signoff sim long/crossings.toml wake --corner NAME --samples 0`), the offset with
`signoff sim signoff/descurve.toml ota_ac --samples 30`.

## Attempt 1: pair 1500 um², loads 1.8u/18u (missed)

- Change: pair 300u/5u, ten 30u fingers a device in two rows with a well tie between them; loads
  1.8u/18u; compensation gates 30 % larger for the phase margin.
- Offset 0.257 mV; pm_deg 55.1° worst (slow_cold); psrr 63.7 dB worst.
- Wake at tt: ready_error_mv 3.09, fc_error 3.12 mV.
- Why it missed: at wake-up the tail lags the folding sinks, because the larger pair puts several pF of
  gate and well capacitance on it, so the cascode legs carry the whole sink current. The 18u loads need
  about 1 V more gate drive for that, the mirror node fell to 0.97 V, and the OTA left KICK wound up.
  VBG dipped 180 mV after KICK and was not settled when FC fell.

## Attempt 2: pair 1500 um², loads 1.8u/12u, wider preset gate (missed)

- Change: loads 1.8u/12u; compensation gates of 1400 um²; the preset's transmission gate 8u in place
  of 2u, since VREF peaked at 1.274 V at fast_hot during KICK with 2u.
- Offset 0.270 mV.
- Wake with N_KICK 16: met at tt (0.91 mV), slow_cold (0.22 mV) and fast_hot (0.38 mV, peak 1.254 V),
  but 2.52 mV at slow_cold_high.
- With N_KICK 22 (wake_us 8.43): 0.63 mV at slow_cold_high, but 2.16 mV at slow_cold and 2.05 mV at
  slow_hot.
- Why it missed: the same tail lag; moving the kick's end moves the corner where the residual lands
  rather than removing it.

## Attempt 3: pair 1000 um², loads 1.8u/12u, wider preset gate (missed)

- Change: pair 200u/5u, otherwise as attempt 2, N_KICK 16.
- Offset 0.300 mV, on the limit.
- Wake: 0.61 mV at tt, 1.03 mV at slow_cold, 0.37 mV at fast_hot, but 2.32 mV at slow_hot, 1.83 mV
  at ff_wcs and 1.64 mV at slow_cold_high.
- Why it missed: the tail lag is smaller but still there, and the offset itself only reaches the limit.

## Where it stands

The design keeps the 100u/5u pair and 1.8u/9u loads (0.392 mV), whose wake settles at all nine
corners (ready_error_mv 0.71 mV worst, ff_wcs). A larger pair needs the tail to reach its operating
point with the sinks: a tail held near its level in power-down, or a kick current into the tail, is
the next step, with the trim.
