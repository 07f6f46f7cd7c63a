//! Placement of one cell in another

use terac::layout::{Cell, Orient, Rect, Transform};
use terac::tech::{MET1, METALS, POLY};

#[test]
fn each_orientation_maps_a_rectangle_as_drawn() {
    let r = Rect::new(1, 2, 4, 3);
    let cases = [
        (Orient::R0, Rect::new(1, 2, 4, 3)),
        (Orient::R90, Rect::new(-3, 1, -2, 4)),
        (Orient::R180, Rect::new(-4, -3, -1, -2)),
        (Orient::R270, Rect::new(2, -4, 3, -1)),
        (Orient::MX, Rect::new(1, -3, 4, -2)),
        (Orient::MY, Rect::new(-4, 2, -1, 3)),
    ];
    for (orient, want) in cases {
        let t = Transform {
            orient,
            dx: 0,
            dy: 0,
        };
        assert_eq!(t.rect(&r), want, "{orient:?}");
        let moved = Transform {
            orient,
            dx: 10,
            dy: -20,
        }
        .rect(&r);
        assert_eq!(moved, want.shifted(10, -20), "{orient:?} shifted");
    }
}

#[test]
fn placing_copies_shapes_labels_and_pins_under_the_transform() {
    let mut unit = Cell::new("unit");
    unit.rect(POLY, Rect::new(0, 0, 100, 300));
    unit.port("a", METALS[1], Rect::new(0, 0, 100, 50));
    let mut top = Cell::new("top");
    top.place(&unit, Transform::shift(1000, 0));
    top.place(
        &unit,
        Transform {
            orient: Orient::MX,
            dx: 0,
            dy: 0,
        },
    );
    assert_eq!(
        top.on(POLY).copied().collect::<Vec<_>>(),
        vec![Rect::new(1000, 0, 1100, 300), Rect::new(0, -300, 100, 0)]
    );
    assert_eq!(top.on(MET1).count(), 2);
    assert_eq!(top.pins[1].rect, Rect::new(0, -50, 100, 0));
    assert_eq!((top.labels[0].x, top.labels[0].y), (1050, 25));
    assert_eq!((top.labels[1].x, top.labels[1].y), (50, -25));
}
