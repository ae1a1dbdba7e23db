use serde::{Deserialize, Serialize};

/// One characterised cell as the Liberty writer takes it. Times are in ps and capacitances in
/// fF; the writer converts them to the header's units.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    /// Full cell name, e.g. NAND2xp33_ASAP7_75t_R.
    pub name: String,
    /// Area in square micrometres, from the kit LEF.
    pub area_um2: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    /// Comment lines written at the head of the cell group (which run made it).
    pub comments: Vec<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputPin {
    pub name: String,
    /// The larger of rise and fall (fF).
    pub capacitance_ff: f64,
    pub rise_capacitance_ff: f64,
    pub fall_capacitance_ff: f64,
    /// (min, max) over the grid and every state (fF).
    pub rise_capacitance_range_ff: (f64, f64),
    pub fall_capacitance_range_ff: (f64, f64),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputPin {
    pub name: String,
    /// Liberty function string, e.g. "!(A & B)".
    pub function: String,
    pub timings: Vec<Timing>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: Sense,
    /// The side-input state this arc holds in, where the pin has more than one sensitizing state.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub condition: Option<Condition>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// A state of the side inputs as Liberty's `when` and SDF's `sdf_cond` write it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Condition {
    pub when: String,
    pub sdf_cond: String,
}

/// An NLDM table: index_1 is the input transition (ps), index_2 the output load (fF),
/// values[i][j] at (index_1[i], index_2[j]) in ps.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
