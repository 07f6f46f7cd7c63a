//! Design rules the generators respect, in nm

// res_xhigh_po strips
pub const RES_SPACE: i64 = 480;
pub const RES_SLOT_WIDTH: i64 = 190;
pub const RES_SLOT_LENGTH: i64 = 2000;
pub const RES_SLOT_PITCH: i64 = 710;
pub const RES_POLY_PAST_SLOT: i64 = 80;
pub const RES_HEAD: i64 = RES_SLOT_LENGTH + RES_POLY_PAST_SLOT;
pub const NPC_ENCLOSE_POLY: i64 = 95;
pub const PSDM_ENCLOSE_POLY: i64 = 110;
pub const URPM_ENCLOSE_POLY: i64 = 200;
pub const LI1_ENCLOSE_SLOT: i64 = 80;

// Least body length. Magic's deck takes 0.08 um of poly at each end of the body as part of
// the head before it applies P+poly.1a (body at least 0.35 um), so a 0.5 um body fails there.
pub const RES_BODY_MIN: i64 = 350;
pub const MAGIC_HEAD_GROWTH: i64 = 80;
pub const RES_MIN_LENGTH: i64 = RES_BODY_MIN + 2 * MAGIC_HEAD_GROWTH;

// Contacts
pub const LICON: i64 = 170;
pub const LICON_SPACE: i64 = 170;
pub const MCON: i64 = 170;
pub const MCON_SPACE: i64 = 190;
pub const MET1_ENCLOSE_MCON: i64 = 60;
pub const VIA: i64 = 150;
pub const VIA_SPACE: i64 = 170;
pub const MET1_ENCLOSE_VIA: i64 = 85;
pub const MET2_ENCLOSE_VIA: i64 = 85;
pub const VIA2: i64 = 200;
pub const VIA2_SPACE: i64 = 200;
pub const MET2_ENCLOSE_VIA2: i64 = 85;
pub const MET3_ENCLOSE_VIA2: i64 = 65;
pub const VIA3: i64 = 200;
pub const VIA3_SPACE: i64 = 200;
pub const MET3_ENCLOSE_VIA3: i64 = 90;
pub const MET4_ENCLOSE_VIA3: i64 = 65;

// Interconnect
pub const LI1_MIN_WIDTH: i64 = 170;
pub const LI1_SPACE: i64 = 170;
pub const MET1_MIN_WIDTH: i64 = 140;
pub const MET1_SPACE: i64 = 140;
pub const MET2_MIN_WIDTH: i64 = 140;
pub const MET2_SPACE: i64 = 140;
pub const MET3_MIN_WIDTH: i64 = 300;
pub const MET3_SPACE: i64 = 300;
pub const MET4_MIN_WIDTH: i64 = 300;
pub const MET4_SPACE: i64 = 300;
// Spacing to a met4 shape wider than 3 um, such as a MiM top plate (met4.5b)
pub const MET4_WIDE_SPACE: i64 = 400;

// cap_mim_m3_1: the capm top plate over its met3 bottom plate
pub const CAPM_MIN_WIDTH: i64 = 1000;
pub const CAPM_SPACE: i64 = 840;
pub const MET3_ENCLOSE_CAPM: i64 = 140;
pub const CAPM_ENCLOSE_VIA3: i64 = 140;
// A via3 off the plate keeps this far from capm (capm.5)
pub const CAPM_TO_VIA3: i64 = 140;
// A via2 cut keeps this far from capm: 0.1 um to Magic's via2, which is the cut grown by 0.04 um (capm.8)
pub const CAPM_TO_VIA2: i64 = 140;
// Met3 that is not a capm's own bottom plate keeps this far from it (Magic's capm.11);
// the KLayout deck asks 1.2 um from the plate grown 0.14 um (capm.2b), which is the same distance
pub const CAPM_TO_MET3: i64 = 1340;

// Taps and wells
pub const TAP_MIN_WIDTH: i64 = 150;
pub const PSDM_ENCLOSE_TAP: i64 = 125;
pub const NSDM_ENCLOSE_TAP: i64 = 125;
pub const NWELL_ENCLOSE_TAP: i64 = 180;
pub const NWELL_MIN_WIDTH: i64 = 840;
