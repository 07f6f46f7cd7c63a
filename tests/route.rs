//! Channel router of the compiled arrays

use terac::array::route::{self, ChannelNet, WIRE, WIRE_PITCH};
use terac::layout::Cell;

/// Route two nets through a channel of 10 um: a tapped from below at 0, b from above at `x`
fn two_taps(x: i64) -> Result<Vec<terac::layout::Rect>, String> {
    let nets = [
        ChannelNet {
            name: "a".into(),
            below: vec![0],
            above: Vec::new(),
        },
        ChannelNet {
            name: "b".into(),
            below: Vec::new(),
            above: vec![x],
        },
    ];
    let mut cell = Cell::new("channel");
    route::channel(&mut cell, &nets, 0, 10_000)
}

#[test]
fn taps_of_two_nets_closer_than_the_wire_pitch_are_refused() {
    println!("wire {WIRE} nm, pitch {WIRE_PITCH} nm");
    for x in [WIRE, WIRE_PITCH - 5] {
        let routed = two_taps(x);
        println!("taps {x} nm apart: {routed:?}");
        let message = routed.expect_err("taps closer than the pitch are refused");
        assert!(message.contains(&format!("lie {x} nm apart, less than the wire pitch")), "{message}");
    }

    // Taps one pitch apart
    let routed = two_taps(WIRE_PITCH);
    println!("taps {WIRE_PITCH} nm apart: {routed:?}");
    assert_eq!(routed.expect("taps one pitch apart are routed").len(), 2);
}
