# INT1 in-band flicker noise counted at a sixteenth of its weight

int1_noise multiplied the OTA's whole top-plate noise, integrated from 1 kHz to 10 GHz, by 2·band/fs, as if all of it were a white floor folded by the sample. The flicker noise lies inside the band and does not fold, so it was counted at about a sixteenth of its weight. At tt the flicker part of the in-band noise is 3.1e-10 V², of which the old estimate carried about 0.2e-10. The bench now takes the flicker part of each OTA device apart from the rest: the white part is folded with 2·band/fs, and the flicker part is integrated directly from fs/2^14 (the lowest bin of a 2^14-sample record) to 625 kHz. The total at ff_hot rose from 2.11e-9 to 2.40e-9 V², still inside the 2.6e-9 V² budget.

Figures from `signoff sim signoff/weyhybrid.toml int1_noise --corner tt,ss_hot,ff_hot,ss_cold` (schematic, .noise estimate).
