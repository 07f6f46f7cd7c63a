//! Body views of res_xhigh_po

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// The kit's scalable device, which its width wrappers call
pub const DEVICE: &str = "sky130_fd_pr__res_xhigh_po";

/// The card's models of the body and of the heads
pub const BODY_MODEL: &str = "resbody";
pub const HEAD_MODEL: &str = "reshead";

/// The kit's files under PDK_ROOT that the views are read from
pub const RESISTORS: &str = "sky130A/libs.tech/combined/continuous/models_resistors.spice";
pub const WRAPPERS: &str = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice";

/// The parameters of the device that the nominal body needs
pub const BODY_PARAMETERS: [&str; 3] = ["leff", "weff", "rbody0"];

/// The two views of the body
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum View {
    /// Body noise restored, resistance as ngspice computes it
    Ngspice,
    /// Body noise restored, the card's tc1 and tc2 applied to the body
    Card,
}

impl View {
    pub const ALL: [View; 2] = [View::Ngspice, View::Card];

    pub fn name(self) -> &'static str {
        match self {
            View::Ngspice => "ngspice",
            View::Card => "card",
        }
    }

    pub fn file_name(self) -> &'static str {
        match self {
            View::Ngspice => "body_ngspice.inc",
            View::Card => "body_card.inc",
        }
    }

    /// The subcircuit of the nominal body in this view
    pub fn body(self) -> &'static str {
        match self {
            View::Ngspice => "terac_res_xhigh_po_body_ngspice",
            View::Card => "terac_res_xhigh_po_body_card",
        }
    }
}

/// Temperature coefficients of a .model card, as the kit writes them
#[derive(Debug, Clone, PartialEq)]
pub struct Temperature {
    pub tc1: String,
    pub tc2: String,
    pub tnom: String,
}

/// One width wrapper of the kit
#[derive(Debug, Clone, PartialEq)]
pub struct Wrapper {
    pub name: String,
    /// Ports of the wrapper
    pub ports: Vec<String>,
    /// Parameters of the wrapper with their defaults
    pub defaults: Vec<(String, String)>,
    /// Nodes of the device instance
    pub nodes: Vec<String>,
    /// Parameters that the wrapper passes to the device
    pub passed: Vec<(String, String)>,
    /// Drawn width in um, as the wrapper gives it
    pub width: String,
}

/// What the views read from the kit
#[derive(Debug, Clone, PartialEq)]
pub struct Card {
    /// The two files as the views' titles name them
    pub sources: [String; 2],
    /// Ports and parameter defaults of the device
    pub ports: Vec<String>,
    pub defaults: Vec<(String, String)>,
    /// Parameters of the device in the kit's order
    pub parameters: Vec<(String, String)>,
    pub body: Temperature,
    pub head: Temperature,
    pub wrappers: Vec<Wrapper>,
}

impl Card {
    /// One parameter of the device
    pub fn parameter(&self, name: &str) -> Option<&str> {
        self.parameters
            .iter()
            .find(|(n, _)| n.eq_ignore_ascii_case(name))
            .map(|(_, v)| v.as_str())
    }

    /// The device's parameters that the named ones need, themselves included, in the kit's order
    pub fn needed<S: AsRef<str>>(&self, names: &[S]) -> Vec<(String, String)> {
        let mut wanted: Vec<String> = names
            .iter()
            .map(|n| n.as_ref().to_ascii_lowercase())
            .collect();
        let mut at = 0;
        while at < wanted.len() {
            if let Some(value) = self.parameter(&wanted[at]) {
                for name in identifiers(value) {
                    if !wanted.contains(&name) {
                        wanted.push(name);
                    }
                }
            }
            at += 1;
        }
        self.parameters
            .iter()
            .filter(|(n, _)| wanted.contains(&n.to_ascii_lowercase()))
            .cloned()
            .collect()
    }
}

fn missing(path: &Path, why: impl std::fmt::Display) -> Error {
    Error::Bench {
        why: format!("{}: {why}", path.display()),
    }
}

/// Read the card from the kit under PDK_ROOT
pub fn read_kit() -> Result<Card> {
    let root = super::pdk_root()?;
    read_named(
        &root.join(RESISTORS),
        &root.join(WRAPPERS),
        [
            format!("$PDK_ROOT/{RESISTORS}"),
            format!("$PDK_ROOT/{WRAPPERS}"),
        ],
    )
}

/// Read the card from a resistor model file and a wrapper file
pub fn read(resistors: &Path, wrappers: &Path) -> Result<Card> {
    read_named(
        resistors,
        wrappers,
        [
            resistors.display().to_string(),
            wrappers.display().to_string(),
        ],
    )
}

fn read_named(resistors: &Path, wrappers: &Path, sources: [String; 2]) -> Result<Card> {
    let text = |path: &Path| {
        fs::read_to_string(path).map_err(|e| Error::Io {
            path: path.display().to_string(),
            source: e,
        })
    };

    // Device, its parameters and its two models
    let cards = cards(&text(resistors)?);
    let block = subckt(&cards, DEVICE)
        .map_err(|why| missing(resistors, why))?
        .ok_or_else(|| missing(resistors, format!("there is no .subckt {DEVICE}")))?;
    let (ports, defaults) = header(&block[0]).map_err(|why| missing(resistors, why))?;
    if ports != ["r0", "r1", "sub"] {
        return Err(missing(
            resistors,
            format!(
                ".subckt {DEVICE} has ports {}, not r0 r1 sub",
                ports.join(" ")
            ),
        ));
    }
    let mut parameters = Vec::new();
    let mut models = Vec::new();
    for card in &block[1..block.len() - 1] {
        let words = words(card).map_err(|why| missing(resistors, why))?;
        let Some(first) = words.first() else { continue };
        if first.eq_ignore_ascii_case(".param") {
            let (loose, set) = assignments(&words[1..]).map_err(|why| missing(resistors, why))?;
            if let Some(word) = loose.first() {
                return Err(missing(
                    resistors,
                    format!("a .param of {DEVICE} holds '{word}', which assigns nothing"),
                ));
            }
            parameters.extend(set);
        } else if first.eq_ignore_ascii_case(".model") && words.len() > 2 {
            models.push((words[1].clone(), words[3..].to_vec()));
        }
    }
    for name in BODY_PARAMETERS {
        match parameters
            .iter()
            .find(|(n, _)| n.eq_ignore_ascii_case(name))
        {
            None => {
                return Err(missing(
                    resistors,
                    format!(".subckt {DEVICE} has no parameter {name}"),
                ));
            }
            Some((_, v)) if v.trim().is_empty() => {
                return Err(missing(
                    resistors,
                    format!(".subckt {DEVICE} gives parameter {name} no value"),
                ));
            }
            Some(_) => {}
        }
    }
    let temperature = |name: &str| -> Result<Temperature> {
        let mut found = models.iter().filter(|(n, _)| n.eq_ignore_ascii_case(name));
        let (_, words) = found
            .next()
            .ok_or_else(|| missing(resistors, format!(".subckt {DEVICE} has no .model {name}")))?;
        if found.next().is_some() {
            return Err(missing(
                resistors,
                format!(".subckt {DEVICE} defines .model {name} twice"),
            ));
        }
        let (loose, set) = assignments(words).map_err(|why| missing(resistors, why))?;
        if let Some(word) = loose.first() {
            return Err(missing(
                resistors,
                format!(".model {name} of {DEVICE} holds '{word}', which assigns nothing"),
            ));
        }
        let take = |key: &str| {
            set.iter()
                .find(|(k, _)| k.eq_ignore_ascii_case(key))
                .map(|(_, v)| v.clone())
                .filter(|v| !v.trim().is_empty())
                .ok_or_else(|| {
                    missing(
                        resistors,
                        format!(".model {name} of {DEVICE} gives no {key}"),
                    )
                })
        };
        Ok(Temperature {
            tc1: take("tc1")?,
            tc2: take("tc2")?,
            tnom: take("tnom")?,
        })
    };
    let body = temperature(BODY_MODEL)?;
    let head = temperature(HEAD_MODEL)?;

    // Width wrappers
    let cards = self::cards(&text(wrappers)?);
    let mut found = Vec::new();
    let mut at = 0;
    while let Some(start) = cards[at..].iter().position(|c| is_subckt(c)) {
        let start = at + start;
        let name = words(&cards[start])
            .map_err(|why| missing(wrappers, why))?
            .get(1)
            .cloned()
            .unwrap_or_default();
        let block = subckt(&cards[start..], &name)
            .map_err(|why| missing(wrappers, why))?
            .ok_or_else(|| missing(wrappers, format!(".subckt {name} has no .ends")))?;
        at = start + block.len();
        if let Some(wrapper) = wrapper(&block).map_err(|why| missing(wrappers, why))? {
            if found
                .iter()
                .any(|w: &Wrapper| w.name.eq_ignore_ascii_case(&wrapper.name))
            {
                return Err(missing(
                    wrappers,
                    format!(".subckt {} is defined twice", wrapper.name),
                ));
            }
            found.push(wrapper);
        }
    }
    if found.is_empty() {
        return Err(missing(
            wrappers,
            format!("there is no width wrapper of {DEVICE}"),
        ));
    }

    Ok(Card {
        sources,
        ports,
        defaults,
        parameters,
        body,
        head,
        wrappers: found,
    })
}

/// A wrapper of the device, or None for a subcircuit that does not call it
fn wrapper(block: &[String]) -> std::result::Result<Option<Wrapper>, String> {
    let (ports, defaults) = header(&block[0])?;
    let name = words(&block[0])?[1].clone();
    let inner = &block[1..block.len() - 1];
    let mut calls = Vec::new();
    for card in inner {
        let w = words(card)?;
        if w.first().is_some_and(|f| f.starts_with(['x', 'X'])) {
            let (loose, set) = assignments(&w[1..])?;
            if loose.last().is_some_and(|s| s.eq_ignore_ascii_case(DEVICE)) {
                calls.push((loose[..loose.len() - 1].to_vec(), set));
            }
        }
    }
    if calls.is_empty() {
        return Ok(None);
    }

    // Refuse what the views would drop
    if inner.len() != 1 {
        return Err(format!(
            ".subckt {name} holds more than its call of {DEVICE}, and the views would drop the rest"
        ));
    }
    let (nodes, passed) = calls.remove(0);
    let nodes: Vec<String> = nodes.iter().map(|n| n.to_ascii_lowercase()).collect();
    if ports != ["r0", "r1", "sub"] || nodes != ports {
        return Err(format!(
            ".subckt {name} has ports {} and calls {DEVICE} on {}, not r0 r1 sub on both",
            ports.join(" "),
            nodes.join(" ")
        ));
    }
    let width = passed
        .iter()
        .find(|(k, _)| k.eq_ignore_ascii_case("w"))
        .map(|(_, v)| v.clone())
        .filter(|v| v.parse::<f64>().is_ok_and(|x| x > 0.0))
        .ok_or_else(|| format!(".subckt {name} passes {DEVICE} no width w in um"))?;
    Ok(Some(Wrapper {
        name,
        ports,
        defaults,
        nodes,
        passed,
        width,
    }))
}

fn is_subckt(card: &str) -> bool {
    card.split_whitespace()
        .next()
        .is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
}

fn is_ends(card: &str) -> bool {
    card.split_whitespace()
        .next()
        .is_some_and(|w| w.eq_ignore_ascii_case(".ends"))
}

/// The cards of a named subcircuit from its .subckt to its .ends; a second definition is an error
fn subckt(cards: &[String], name: &str) -> std::result::Result<Option<Vec<String>>, String> {
    let mut found: Option<Vec<String>> = None;
    let mut at = 0;
    while at < cards.len() {
        let words = words(&cards[at])?;
        let named =
            is_subckt(&cards[at]) && words.get(1).is_some_and(|n| n.eq_ignore_ascii_case(name));
        if !named {
            at += 1;
            continue;
        }
        if found.is_some() {
            return Err(format!(".subckt {name} is defined twice"));
        }
        let mut depth = 0;
        let mut end = None;
        for (i, card) in cards.iter().enumerate().skip(at) {
            if is_subckt(card) {
                depth += 1;
            } else if is_ends(card) {
                depth -= 1;
                if depth == 0 {
                    end = Some(i);
                    break;
                }
            }
        }
        let end = end.ok_or_else(|| format!(".subckt {name} has no .ends"))?;
        found = Some(cards[at..=end].to_vec());
        at = end + 1;
    }
    Ok(found)
}

/// Ports and parameter defaults of a .subckt card
fn header(card: &str) -> std::result::Result<Assignments, String> {
    let words = words(card)?;
    if words.len() < 2 {
        return Err(format!("'{card}' names no subcircuit"));
    }
    let (ports, defaults) = assignments(&words[2..])?;
    Ok((
        ports.iter().map(|p| p.to_ascii_lowercase()).collect(),
        defaults,
    ))
}

/// Cards of a SPICE file: comments dropped, continuation lines joined
fn cards(text: &str) -> Vec<String> {
    let mut cards: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = uncommented(line);
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), cards.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => cards.push(trimmed.to_string()),
        }
    }
    cards
}

/// A line up to its end-of-line comment, a ; or a $ outside braces
fn uncommented(line: &str) -> &str {
    let mut depth = 0;
    for (i, c) in line.char_indices() {
        match c {
            '{' => depth += 1,
            '}' => depth -= 1,
            ';' | '$' if depth == 0 => return &line[..i],
            _ => {}
        }
    }
    line
}

/// Words of a card, with a braced or quoted expression as one word and = as a word of its own
fn words(card: &str) -> std::result::Result<Vec<String>, String> {
    let mut words = Vec::new();
    let mut word = String::new();
    let mut depth = 0;
    let mut quoted = false;
    for c in card.chars() {
        if quoted {
            word.push(c);
            quoted = c != '\'';
            continue;
        }
        if depth > 0 {
            word.push(c);
            match c {
                '{' => depth += 1,
                '}' => depth -= 1,
                _ => {}
            }
            continue;
        }
        match c {
            '{' => {
                depth = 1;
                word.push(c);
            }
            '\'' => {
                quoted = true;
                word.push(c);
            }
            '}' => return Err(format!("'{card}' closes a brace that it never opened")),
            '=' => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
                words.push("=".into());
            }
            c if c.is_whitespace() || c == '(' || c == ')' => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
            }
            c => word.push(c),
        }
    }
    if depth > 0 || quoted {
        return Err(format!("'{card}' leaves a brace or quote open"));
    }
    if !word.is_empty() {
        words.push(word);
    }
    Ok(words)
}

type Assignments = (Vec<String>, Vec<(String, String)>);

/// Words that assign nothing, and name = value pairs with the braces or quotes of the value taken off
fn assignments(words: &[String]) -> std::result::Result<Assignments, String> {
    let mut loose = Vec::new();
    let mut set = Vec::new();
    let mut at = 0;
    while at < words.len() {
        if words.get(at + 1).is_some_and(|w| w == "=") {
            // A name right after the = means that this one has no value
            let value = match words.get(at + 2) {
                Some(v) if v != "=" && words.get(at + 3).is_none_or(|w| w != "=") => v,
                _ => return Err(format!("{} = is given no value", words[at])),
            };
            let value = value
                .strip_prefix('{')
                .and_then(|v| v.strip_suffix('}'))
                .or_else(|| value.strip_prefix('\'').and_then(|v| v.strip_suffix('\'')))
                .unwrap_or(value);
            set.push((words[at].to_ascii_lowercase(), value.trim().to_string()));
            at += 3;
        } else if words[at] == "=" {
            return Err("an = with no name before it".into());
        } else {
            loose.push(words[at].clone());
            at += 1;
        }
    }
    Ok((loose, set))
}

/// Names that an expression refers to, without its functions and numbers
fn identifiers(expression: &str) -> Vec<String> {
    let chars: Vec<char> = expression.chars().collect();
    let mut names = Vec::new();
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        if c.is_ascii_digit() || c == '.' {
            // Skip a number with its exponent
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '.') {
                let exponent = matches!(chars[at], 'e' | 'E');
                at += 1;
                if exponent && at < chars.len() && matches!(chars[at], '+' | '-') {
                    at += 1;
                }
            }
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_') {
                at += 1;
            }
            let name: String = chars[start..at]
                .iter()
                .collect::<String>()
                .to_ascii_lowercase();
            let call = chars[at..].iter().find(|c| !c.is_whitespace()) == Some(&'(');
            if !call && !names.contains(&name) {
                names.push(name);
            }
        } else {
            at += 1;
        }
    }
    names
}

fn assigned(set: &[(String, String)]) -> String {
    set.iter()
        .map(|(k, v)| format!("{k}={v}"))
        .collect::<Vec<_>>()
        .join(" ")
}

/// The text of one view's include
pub fn include(card: &Card, view: View) -> String {
    let mut text = format!("* res_xhigh_po body, {} view\n", view.name());
    text += &format!(
        "* Generated by terac includes (make includes) from the kit's files\n*   {}\n*   {}\n",
        card.sources[0], card.sources[1]
    );
    text += "* Regenerate this file after a kit update rather than edit it.\n\n";
    text += &format!(
        "\
* ngspice turns the body of {DEVICE} into a B source, which has
* no thermal noise and drops the temperature coefficients of .model {BODY_MODEL}.
* Each width wrapper here keeps the kit's device whole and adds in series the
* nominal body, a resistor that carries its noise, and a current-controlled source
* of minus the nominal body. Like the kit's device, the nominal body ignores mult.
"
    );
    text += match view {
        View::Ngspice => {
            "* The resistor has no temperature coefficient, so the resistance stays as ngspice\n* computes it.\n"
        }
        View::Card => {
            "* The resistor takes tc1, tc2 and tnom of the card's body, so the body reads\n* body x (1 + tc1 (T - tnom) + tc2 (T - tnom)^2). The heads keep their own.\n"
        }
    };
    text += "\
* Include this file ahead of the kit's models, because ngspice keeps the first
* definition of a subcircuit. Both views redefine the wrappers, so of two views in
* one deck ngspice keeps the first and warns that it ignores the second.
";
    let body = view.body();

    // Nominal body
    text += "\n* Nominal body\n";
    text += &format!(".subckt {body} inner r1 {}\n", assigned(&card.defaults));
    let mut names: Vec<String> = BODY_PARAMETERS.iter().map(|n| n.to_string()).collect();
    if view == View::Card {
        for expression in [&card.body.tc1, &card.body.tc2, &card.body.tnom] {
            names.extend(identifiers(expression));
        }
    }
    for (i, (name, value)) in card.needed(&names).iter().enumerate() {
        let lead = if i == 0 { ".param" } else { "+" };
        text += &format!("{lead} {name} = {{{value}}}\n");
    }
    text += &match view {
        View::Ngspice => "rbody inner sense r={rbody0}\n".to_string(),
        View::Card => "rbody inner sense nominal_body r={rbody0}\n".to_string(),
    };
    text += "vsense sense cancel 0\nhcancel cancel r1 vsense {-rbody0}\n";
    if view == View::Card {
        text += &format!(
            ".model nominal_body r tc1 = {{{}}} tc2 = {{{}}} tnom = {{{}}}\n",
            card.body.tc1, card.body.tc2, card.body.tnom
        );
    }
    text += &format!(".ends {body}\n");

    // Width wrappers
    text += "\n* Width wrappers\n";
    for w in &card.wrappers {
        text += &format!(
            ".subckt {} {} {}\n",
            w.name,
            w.ports.join(" "),
            assigned(&w.defaults)
        );
        text += &format!(
            "x0 {} inner {} {DEVICE} {}\n",
            w.nodes[0],
            w.nodes[2],
            assigned(&w.passed)
        );
        text += &format!(
            "xbody inner {} {body} {}\n",
            w.nodes[1],
            assigned(&w.passed)
        );
        text += &format!(".ends {}\n\n", w.name);
    }
    text.pop();
    text
}

/// Write both views into a folder and return their paths
pub fn write(card: &Card, out: &Path) -> Result<Vec<PathBuf>> {
    let io = |path: &Path, e: std::io::Error| Error::Io {
        path: path.display().to_string(),
        source: e,
    };
    fs::create_dir_all(out).map_err(|e| io(out, e))?;
    let mut written = Vec::new();
    for view in View::ALL {
        let path = out.join(view.file_name());
        fs::write(&path, include(card, view)).map_err(|e| io(&path, e))?;
        written.push(path);
    }
    Ok(written)
}
