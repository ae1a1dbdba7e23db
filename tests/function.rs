use ledger_farad::project::{project_setup, shipped_header};
use ledger_farad::files::write_netlist;
use ledger_farad::cells::parse_cells;
use ledger_farad::function;
use ledger_farad::kit::{cell_name, Flavour, Kit};
use ledger_farad::netlist::{extract, KitNetlist};
use ledger_farad::pool::Pool;

#[allow(dead_code)]
mod common;
use common::work;

fn inverter(function: &str) -> ledger_farad::cells::CellDef {
    let text = format!(
        "[[cell]]\nkind = 'INVx1'\ninputs = ['A']\noutputs = [{{ pin = 'Y', function = '{function}' }}]\nload_max_ff = 64.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n"
    );
    parse_cells(&text).unwrap().remove(0)
}

// the kit's INVx1 passes as "!A" and fails as "A", naming cells.toml
#[test]
fn kit_inverter_against_its_function() {
    let dir = work("function");
    let kit = Kit::from_env().unwrap();
    let full = cell_name("INVx1", Flavour::R);
    let setup = project_setup(&kit, &shipped_header(&kit, Flavour::R, &full).unwrap()).unwrap();
    let kitnet = KitNetlist::read(kit.netlist(Flavour::R).unwrap()).unwrap();
    let net = extract(&kitnet, &full).unwrap();
    let netlist = write_netlist(&dir.join("netlists"), &full, &[&net.text]).unwrap();
    let pool = Pool::with_cache(&dir, 1, &dir.join("cache")).unwrap();

    function::check(&pool, &setup, &netlist, &inverter("!A"), &full, &net.ports).unwrap();

    let message = function::check(&pool, &setup, &netlist, &inverter("A"), &full, &net.ports).unwrap_err().to_string();
    eprintln!("{message}");
    assert!(message.starts_with("cells.toml: cell INVx1, output Y: function \"A\" gives 0 at A=0, but INVx1_ASAP7_75t_R gives 1 ("), "{message}");

    std::fs::remove_dir_all(&dir).unwrap();
}
