use crate::pdk::Layer;

/// An axis-aligned rectangle in nanometres, left-bottom to right-top.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub left: i32,
    pub bottom: i32,
    pub right: i32,
    pub top: i32,
}

impl Rect {
    pub fn new(left: i32, bottom: i32, right: i32, top: i32) -> Rect {
        assert!(left < right && bottom < top, "empty rectangle {left} {bottom} {right} {top}");
        Rect { left, bottom, right, top }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(x: i32, y: i32, width: i32, height: i32) -> Rect {
        assert!(width % 2 == 0 && height % 2 == 0, "odd size {width} x {height} leaves the grid");
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> i32 {
        self.right - self.left
    }

    pub fn height(&self) -> i32 {
        self.top - self.bottom
    }

    pub fn area(&self) -> i64 {
        self.width() as i64 * self.height() as i64
    }

    pub fn centre(&self) -> (i32, i32) {
        ((self.left + self.right) / 2, (self.bottom + self.top) / 2)
    }

    pub fn grow(&self, by: i32) -> Rect {
        Rect::new(self.left - by, self.bottom - by, self.right + by, self.top + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.left.min(other.left),
            self.bottom.min(other.bottom),
            self.right.max(other.right),
            self.top.max(other.top),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.left <= other.left && self.bottom <= other.bottom && self.right >= other.right && self.top >= other.top
    }

    /// The common part of two rectangles, if they overlap.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let left = self.left.max(other.left);
        let bottom = self.bottom.max(other.bottom);
        let right = self.right.min(other.right);
        let top = self.top.min(other.top);
        (left < right && bottom < top).then(|| Rect::new(left, bottom, right, top))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.left < other.right && other.left < self.right && self.bottom < other.top && other.bottom < self.top
    }

    /// How far the other rectangle sits inside this one on its closest side (negative when it sticks out).
    pub fn enclosure_of(&self, other: &Rect) -> i32 {
        (other.left - self.left)
            .min(other.bottom - self.bottom)
            .min(self.right - other.right)
            .min(self.top - other.top)
    }

    /// Euclidean gap between two rectangles, zero when they touch or overlap.
    pub fn gap(&self, other: &Rect) -> f64 {
        let dx = (other.left - self.right).max(self.left - other.right).max(0) as f64;
        let dy = (other.bottom - self.top).max(self.bottom - other.top).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    pub fn translate(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)
    }

    /// Mirror about the line y = 0.
    pub fn mirror_y(&self) -> Rect {
        Rect::new(self.left, -self.top, self.right, -self.bottom)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A text on a pin layer, naming the net of the metal under it.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i32,
    pub y: i32,
}

/// A flat cell: rectangles and labels.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: i32, y: i32) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }

    /// Copy another cell's shapes and labels into this one, mirrored first if asked, then moved.
    pub fn place(&mut self, other: &Cell, dx: i32, dy: i32, mirror_y: bool) {
        for shape in &other.shapes {
            let rect = if mirror_y { shape.rect.mirror_y() } else { shape.rect };
            self.add(shape.layer, rect.translate(dx, dy));
        }
        for label in &other.labels {
            let y = if mirror_y { -label.y } else { label.y };
            self.label(label.layer, &label.text, label.x + dx, y + dy);
        }
    }

    pub fn on_layer(&self, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    /// Bounding box of the shapes on the given layers, or of all shapes when the list is empty.
    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|s| layers.is_empty() || layers.contains(&s.layer))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn bbox(&self) -> Rect {
        self.bbox_of(&[]).expect("cell has no shapes")
    }
}
