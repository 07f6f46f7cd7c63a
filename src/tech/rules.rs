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

// Interconnect
pub const LI1_MIN_WIDTH: i64 = 170;
pub const LI1_SPACE: i64 = 170;
pub const MET1_MIN_WIDTH: i64 = 140;
pub const MET1_SPACE: i64 = 140;
pub const MET2_MIN_WIDTH: i64 = 140;
pub const MET2_SPACE: i64 = 140;

// Taps and wells
pub const TAP_MIN_WIDTH: i64 = 150;
pub const PSDM_ENCLOSE_TAP: i64 = 125;
pub const NSDM_ENCLOSE_TAP: i64 = 125;
pub const NWELL_ENCLOSE_TAP: i64 = 180;
pub const NWELL_MIN_WIDTH: i64 = 840;
