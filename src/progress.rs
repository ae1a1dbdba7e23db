use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::sync::{Arc, Mutex};
use std::time::Duration;

/// One progress bar for a whole job on stderr: cells done of cells, decks done of decks planned
/// so far, and cache hits. It draws nothing when stderr is not a terminal. Clones share the bar.
#[derive(Clone)]
pub struct Progress {
    bar: ProgressBar,
    tally: Arc<Mutex<Tally>>,
}

/// What a job has done so far. Decks done count the cache hits too.
#[derive(Debug, Default, Clone, PartialEq, Eq)]
pub struct Tally {
    pub cells: usize,
    pub cells_done: usize,
    pub cell: Option<String>,
    pub decks_planned: usize,
    pub decks_done: usize,
    pub hits: usize,
}

impl Tally {
    pub fn line(&self) -> String {
        let decks = format!("decks {} of {} ({} cached)", self.decks_done, self.decks_planned, self.hits);
        match (&self.cell, self.cells) {
            (_, 0) => decks,
            (Some(cell), cells) => format!("{cell}, cells {} of {cells}, {decks}", self.cells_done),
            (None, cells) => format!("cells {} of {cells}, {decks}", self.cells_done),
        }
    }

    /// Position and length of the bar: cells for a job of several cells, else decks.
    pub fn fill(&self) -> (usize, usize) {
        if self.cells > 1 {
            (self.cells_done, self.cells)
        } else {
            (self.decks_done, self.decks_planned)
        }
    }
}

impl Progress {
    /// A job of `cells` cells; 0 for work that is not by cell, such as a bench.
    pub fn new(cells: usize) -> Progress {
        Progress::with_target(cells, ProgressDrawTarget::stderr())
    }

    pub fn with_target(cells: usize, target: ProgressDrawTarget) -> Progress {
        let bar = ProgressBar::with_draw_target(Some(0), target);
        bar.set_style(
            ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {msg}")
                .expect("progress template")
                .progress_chars("=> "),
        );
        if !bar.is_hidden() {
            bar.enable_steady_tick(Duration::from_secs(1));
        }
        let progress = Progress { bar, tally: Arc::new(Mutex::new(Tally { cells, ..Tally::default() })) };
        progress.update(|_| ());
        progress
    }

    pub fn is_hidden(&self) -> bool {
        self.bar.is_hidden()
    }

    pub fn tally(&self) -> Tally {
        self.tally.lock().expect("progress tally").clone()
    }

    /// The cell started before this one, if any, is done.
    pub fn cell_started(&self, name: &str) {
        self.update(|t| {
            if t.cell.is_some() {
                t.cells_done += 1;
            }
            t.cell = Some(name.to_string());
        });
    }

    pub fn decks_planned(&self, decks: usize) {
        self.update(|t| t.decks_planned += decks);
    }

    pub fn decks_cached(&self, decks: usize) {
        self.update(|t| {
            t.decks_done += decks;
            t.hits += decks;
        });
    }

    pub fn deck_run(&self) {
        self.update(|t| t.decks_done += 1);
    }

    /// The cell under way is done; the last state stays on the terminal.
    pub fn finish(&self) {
        self.update(|t| {
            if t.cell.take().is_some() {
                t.cells_done += 1;
            }
        });
        self.bar.finish();
    }

    /// A line on stderr above the bar, printed also when the bar is hidden.
    pub fn println(&self, line: &str) {
        self.bar.suspend(|| eprintln!("{line}"));
    }

    fn update(&self, change: impl FnOnce(&mut Tally)) {
        let mut tally = self.tally.lock().expect("progress tally");
        change(&mut tally);
        let (position, length) = tally.fill();
        self.bar.set_length(length as u64);
        self.bar.set_position(position as u64);
        self.bar.set_message(tally.line());
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::io::IsTerminal;

    fn hidden(cells: usize) -> Progress {
        Progress::with_target(cells, ProgressDrawTarget::hidden())
    }

    #[test]
    fn hidden_when_stderr_is_not_a_terminal() {
        assert_eq!(Progress::new(3).is_hidden(), !std::io::stderr().is_terminal());
        assert!(hidden(3).is_hidden());
    }

    #[test]
    fn cells_and_decks_of_a_job() {
        let p = hidden(3);
        assert_eq!(p.tally().line(), "cells 0 of 3, decks 0 of 0 (0 cached)");

        p.cell_started("INVx1_ASAP7_75t_R");
        p.decks_planned(10);
        p.decks_cached(4);
        p.deck_run();
        assert_eq!(p.tally().line(), "INVx1_ASAP7_75t_R, cells 0 of 3, decks 5 of 10 (4 cached)");
        assert_eq!(p.tally().fill(), (0, 3));

        p.cell_started("NAND2xp33_ASAP7_75t_R");
        p.decks_planned(6);
        assert_eq!(p.tally().line(), "NAND2xp33_ASAP7_75t_R, cells 1 of 3, decks 5 of 16 (4 cached)");

        p.cell_started("NOR2xp33_ASAP7_75t_R");
        p.finish();
        let t = p.tally();
        assert_eq!((t.cells_done, t.cell.as_deref()), (3, None));
        assert_eq!(t.fill(), (3, 3));
    }

    #[test]
    fn one_cell_fills_the_bar_by_decks() {
        let p = hidden(1);
        p.cell_started("INVx1_ASAP7_75t_R");
        p.decks_planned(8);
        p.decks_cached(2);
        p.deck_run();
        assert_eq!(p.tally().fill(), (3, 8));
        p.finish();
        assert_eq!(p.tally().cells_done, 1);
    }

    #[test]
    fn a_bench_counts_decks_alone() {
        let p = hidden(0);
        p.decks_planned(5);
        p.deck_run();
        assert_eq!(p.tally().line(), "decks 1 of 5 (0 cached)");
        assert_eq!(p.tally().fill(), (1, 5));
        p.finish();
        assert_eq!(p.tally().cells_done, 0, "finish with no cell started adds none");
    }

    #[test]
    fn clones_share_one_tally() {
        let p = hidden(2);
        let q = p.clone();
        q.decks_planned(3);
        q.deck_run();
        assert_eq!((p.tally().decks_planned, p.tally().decks_done), (3, 1));
    }
}
